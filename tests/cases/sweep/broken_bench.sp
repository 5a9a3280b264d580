LSUP_X1 bench that stops
* The load names a parameter that nothing defines, so ngspice stops before any figure.
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VA a 0 0
XDUT a y vdd vddh 0 LSUP_X1
CLOAD y 0 {undefined_load}
.control
tran 1p 1n
print v(y)
.endc
