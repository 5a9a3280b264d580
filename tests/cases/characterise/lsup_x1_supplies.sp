LSUP_X1 energy and leakage of each supply at typ, input transition 0.216 ns, load 20 fF
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.include ../../../build/extracted/LSUP_X1.spice
.param vdd=1.2 vddh=3.3 cload=20f
.param ramp=0.36n t_rise=1n t_fall=61n t_end=121n
.option method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17

* supplies
VVDD vdd 0 {vdd}
VVDDH vddh 0 {vddh}

* input: 0.36 ns from rail to rail is 0.216 ns from 20% to 80%
VA a 0 pwl(0 0 {t_rise} 0 {t_rise+ramp} {vdd} {t_fall} {vdd} {t_fall+ramp} 0)

* cell and load
X0 a y vdd vddh 0 LSUP_X1
CY y 0 {cload}

.tran 1p {t_end} 0 20p

* charge of each supply over each window, and its current where the window ends
.meas tran q_vdd_rise integ i(VVDD) from={t_rise} to={t_fall}
.meas tran q_vddh_rise integ i(VVDDH) from={t_rise} to={t_fall}
.meas tran q_vdd_fall integ i(VVDD) from={t_fall} to={t_end}
.meas tran q_vddh_fall integ i(VVDDH) from={t_fall} to={t_end}
.meas tran i_vdd_high find i(VVDD) at={t_fall}
.meas tran i_vddh_high find i(VVDDH) at={t_fall}
.meas tran i_vdd_low find i(VVDD) at={t_end}
.meas tran i_vddh_low find i(VVDDH) at={t_end}

* energy of each supply less its leakage, and on the rise less the load's CV2 at VDDH
.meas tran energy_vdd_rise param='-vdd*(q_vdd_rise-i_vdd_high*(t_fall-t_rise))'
.meas tran energy_vddh_rise param='-vddh*(q_vddh_rise-i_vddh_high*(t_fall-t_rise))-cload*vddh*vddh'
.meas tran energy_vdd_fall param='-vdd*(q_vdd_fall-i_vdd_low*(t_end-t_fall))'
.meas tran energy_vddh_fall param='-vddh*(q_vddh_fall-i_vddh_low*(t_end-t_fall))'

* leakage of each supply once A has settled high and low
.meas tran leakage_vdd_high param='-vdd*i_vdd_high'
.meas tran leakage_vddh_high param='-vddh*i_vddh_high'
.meas tran leakage_vdd_low param='-vdd*i_vdd_low'
.meas tran leakage_vddh_low param='-vddh*i_vddh_low'
.end
