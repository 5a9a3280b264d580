LSUP_ISO0_X1 power sequence testbench
.param off=0 tramp=10u tdown=1u tquiet=10 tend=100 tafter=1m tmax=1 pace=10n cload=10f
* Gear, because the trapezoidal rule rings on the leakage-held latch node at 1 s steps, by about 20 mV on X at typ and 125 C, which is close to the 1% settling limit.
.option method=gear
.csparam tramp={tramp}
.csparam tdown={tdown}
.csparam tquiet={tquiet}
.csparam tend={tend}
.csparam tmax={tmax}
* tstop must have at most six significant digits (100.001 s), because $&tstop hands tran only six.
.csparam tstop={tend+tafter}

* supplies and inputs
* VDDH is a ramp from the start, so that alterparam on off alone turns it from the power-up ramp into a flat supply.
VDDH vddh 0 pwl(0 {vddh*off} {tramp} {vddh})
VDD vdd 0 pwl(0 {vdd*off} {tdown} {vdd*off} {tdown+tramp} 0 {tend} 0 {tend+tramp} {vdd*off})
VISO iso 0 {vdd*off}
VA a 0 0

* hold the step to the pace during each ramp
* Each pulse edge is a breakpoint, which caps the step at the pace inside the ramp. After the last of the counted pulses the step may grow to tmax.
VPACE1 pace1 0 pulse(0 1 {tdown*off} {pace} {pace} {pace} {4*pace} {tramp/(4*pace)})
VPACE2 pace2 0 pulse(0 1 {tend} {pace} {pace} {pace} {4*pace} {tramp/(4*pace)})
RPACE1 pace1 0 1k
RPACE2 pace2 0 1k

* cell and load
* The load is about 5 x cin_ff, as in the delay bench, because the power-up state depends on it. At typ and 125 C, Y ends low with 2 fF and high with 5 fF or more.
XDUT a iso y vdd vddh 0 LSUP_ISO0_X1
CLOAD y 0 {cload}

.control
* ramp VDDH with VDD, A and ISO at 0 V
* Every meas goes to /dev/null, because signoff would read its own "name = value" line as a figure.
tran 10n $&tend 0 $&tmax

* check that the run reached tend and that Y, X and XB held still from tquiet
let last = length(time) - 1
let settled = 0
if time[last] > tend - tramp
  let swing_y = v(vddh)[last]
  meas tran y_top max v(y) from=$&tquiet to=$&tend > /dev/null
  meas tran y_bottom min v(y) from=$&tquiet to=$&tend > /dev/null
  meas tran x_top max v(xdut.x) from=$&tquiet to=$&tend > /dev/null
  meas tran x_bottom min v(xdut.x) from=$&tquiet to=$&tend > /dev/null
  meas tran xb_top max v(xdut.xb) from=$&tquiet to=$&tend > /dev/null
  meas tran xb_bottom min v(xdut.xb) from=$&tquiet to=$&tend > /dev/null
  let limit = 0.01 * swing_y
  let settled = (y_top - y_bottom lt limit) * (x_top - x_bottom lt limit) * (xb_top - xb_bottom lt limit)
end

* read Y and the VDDH power at the end
if settled > 0.5
  let powerup_pct = 100 * v(y)[last] / swing_y
  let powerup_vddh_nw = -1e9 * v(vddh)[last] * i(vddh)[last]
  print powerup_pct
  print powerup_vddh_nw
else
  echo "error: the power-up run stopped early, or Y, X or XB moved by 1% of VDDH or more after tquiet"
end

* assert ISO from an always-on source, then take VDD away and back
alterparam off = 1
reset
tran 10n $&tstop 0 $&tmax

* check that the run reached tstop and that Y, X and XB held still from tquiet to tend
let last = length(time) - 1
let settled = 0
if time[last] > tstop - tramp
  let swing_y = v(vddh)[0]
  meas tran y_top max v(y) from=$&tquiet to=$&tend > /dev/null
  meas tran y_bottom min v(y) from=$&tquiet to=$&tend > /dev/null
  meas tran x_top max v(xdut.x) from=$&tquiet to=$&tend > /dev/null
  meas tran x_bottom min v(xdut.x) from=$&tquiet to=$&tend > /dev/null
  meas tran xb_top max v(xdut.xb) from=$&tquiet to=$&tend > /dev/null
  meas tran xb_bottom min v(xdut.xb) from=$&tquiet to=$&tend > /dev/null
  let limit = 0.01 * swing_y
  let settled = (y_top - y_bottom lt limit) * (x_top - x_bottom lt limit) * (xb_top - xb_bottom lt limit)
end

* keep the worst distance of Y from 0 V and the VDDH power just before VDD returns
if settled > 0.5
  let distance = abs(v(y))
  meas tran worst max distance from=$&tdown to=$&tstop > /dev/null
  let vddh_power = -v(vddh) * i(vddh)
  meas tran off_power find vddh_power at=$&tend > /dev/null
  let vdd_off_pct = 100 * worst / swing_y
  let vdd_off_leak_nw = 1e9 * off_power
  print vdd_off_pct
  print vdd_off_leak_nw
else
  echo "error: the VDD-off run stopped early, or Y, X or XB moved by 1% of VDDH or more after tquiet"
end
.endc
