LSUP_X1 switching energy with Y unloaded
.include corner.inc
.include cell.spice

.param ramp={0.1n/0.6} trise=1n tfall=6n tstop=11n
.csparam trise={trise}
.csparam tstop={tstop}
.csparam supply_low={vdd}
.csparam supply_high={vddh}

* supplies and the two input edges
VLOW vdd 0 {vdd}
VHIGH vddh 0 {vddh}
VIN a 0 pwl(0 0 {trise} 0 {trise+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)

* cell with nothing on Y
X1 a y vdd vddh 0 LSUP_X1

.control
tran 1p $&tstop 0 5p

* integrate the charge from each supply over both edges
meas tran charge_low integ i(vlow) from=$&trise to=$&tstop > /dev/null
meas tran charge_high integ i(vhigh) from=$&trise to=$&tstop > /dev/null

* convert charge to energy at each supply voltage
let internal_vdd_fj = -1e15 * supply_low * charge_low
let internal_vddh_fj = -1e15 * supply_high * charge_high
let internal_fj = internal_vdd_fj + internal_vddh_fj
print internal_vdd_fj internal_vddh_fj internal_fj
.endc
.end
