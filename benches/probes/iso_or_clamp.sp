ISO_OR_X1 clamp probe
.lib cornerMOSlv.lib mos_tt
.temp 25

* supplies and inputs
VDD vdd 0 1.2
VA a 0 0
VISO iso 0 1.2

* NOR2 of A and ISO, then an inverter
XMNA nor a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNI nor iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA stack a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMPI nor iso stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMNY y nor 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPY y nor vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

.control
* assert ISO and step A through 0, 0.6 and 1.2 V
dc va 0 1.2 0.6
let supply = v(vdd)[0]
let y_a_low = v(y)[0]
let y_a_mid = v(y)[1]
let y_a_high = v(y)[2]
print y_a_low
print y_a_mid
print y_a_high

* compare Y with 0 V and with its clamp level
let y_pct = 100 * vecmax(abs(v(y))) / supply
let clamp_pct = 100 * vecmax(abs(v(vdd) - v(y))) / supply
print y_pct
print clamp_pct
.endc
.end
