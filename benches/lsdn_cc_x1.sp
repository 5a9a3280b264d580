LSDN_CC_X1 testbench
.param ramp={0.1n/0.6} trise=1n tfall=6n tstop=11n cload=1f
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tstop={tstop}

* supplies and input edges
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VA a 0 pwl(0 0 {trise} 0 {trise+ramp} {vddh} {tfall} {vddh} {tfall+ramp} 0)

* cell and load
XDUT a y vdd vddh 0 LSDN_CC_X1
CLOAD y 0 {cload}

.control
* measure the input capacitance
* Every meas goes to /dev/null, because signoff would read its own "name = value" line as a figure.
tran 1p $&tstop 0 5p
let swing_a = v(vddh)[0]
meas tran q_rise integ i(va) from=$&trise to=$&tfall > /dev/null
meas tran q_fall integ i(va) from=$&tfall to=$&tstop > /dev/null
let cin = (q_fall - q_rise) / (2 * swing_a)
let cin_ff = 1e15 * cin
print cin_ff

* load Y with five input capacitances
let load = 5 * cin
alterparam cload = $&load
reset
tran 1p $&tstop 0 5p
let swing_a = v(vddh)[0]
let swing_y = v(vdd)[0]

* find the crossings of 10% and 90% of Y
let points = length(time)
let before = v(y)[0,points-2]
let after = v(y)[1,points-1]
let stamp = time[1,points-1]
let in_rise = (stamp gt trise) * (stamp le tfall)
let in_fall = stamp gt tfall
let low = 0.1 * swing_y
let high = 0.9 * swing_y
let up_low = vecmax(in_rise * (before lt low) * (after ge low))
let up_high = vecmax(in_rise * (before lt high) * (after ge high))
let down_high = vecmax(in_fall * (before gt high) * (after le high))
let down_low = vecmax(in_fall * (before gt low) * (after le low))
let switched = up_low * up_high * down_high * down_low
print switched

* measure the slower edge
* A cell that does not switch prints no tpd_ns, so no measure fails and the other figures still count.
if switched > 0.5
  let half_a = 0.5 * swing_a
  let half_y = 0.5 * swing_y
  meas tran a_rise when v(a)=$&half_a rise=1 > /dev/null
  meas tran a_fall when v(a)=$&half_a fall=1 > /dev/null
  meas tran y_rise when v(y)=$&half_y rise=1 from=$&trise > /dev/null
  meas tran y_fall when v(y)=$&half_y fall=1 from=$&tfall > /dev/null
  let delay = y_rise - a_rise
  if y_fall - a_fall > delay
    let delay = y_fall - a_fall
  end
  let tpd_ns = 1e9 * delay
  print tpd_ns
end

* integrate the power drawn from both supplies
let power = -(v(vdd) * i(vdd) + v(vddh) * i(vddh))
meas tran drawn integ power from=$&trise to=$&tstop > /dev/null
let energy_fj = 1e15 * drawn
print energy_fj

* settle A low, then high, and keep the worse static power
* Each sweep point is checked for its own A, because ngspice can fall back on a transient operating point that takes A at its time-zero value of 0 V.
dc va 0 $&swing_a $&swing_a
let swing_a = v(vddh)[0]
let settled = 0
if length(v(a)) = 2
  let off_a = vecmax(abs(v(a) - swing_a * vector(2)))
  let settled = off_a lt 1e-6
end
if settled > 0.5
  let power = -(v(vdd) * i(vdd) + v(vddh) * i(vddh))
  let leak_nw = 1e9 * vecmax(power)
  print leak_nw
else
  echo "error: the leakage sweep did not settle A at 0 V and at its full swing"
end
.endc
