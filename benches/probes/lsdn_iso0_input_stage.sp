LSDN_ISO0_X1 input stage probe
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25

* hv inverter on VDDH
VDDH vddh 0 3.3
VIN in 0 0
XMNI inv in 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPI inv in vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1

* gated stage on VDD
* The ISO inverter has its own 1.2 V source, so the NAND2 and output inverter can be read apart from it.
VDD vdd 0 1.2
VDD_ISO vdd_iso 0 1.2
VA a 0 0
VISO iso 0 1.2
XMNS isob iso 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPS isob iso vdd_iso vdd_iso sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNA gate a stack 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMNB stack isob 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPA gate a vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMPB gate isob vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNY y gate 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPY y gate vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

.control
* hold the inverter input at half of VDDH
alter vin dc = 1.65
op
let inverter_ua = -1e6 * i(vddh)
let inverter_uw = -1e6 * v(vddh) * i(vddh)
print inverter_ua
print inverter_uw

* assert ISO and step A through 0, 1.65 and 3.3 V
dc va 0 3.3 1.65
let stage_nw = -1e9 * v(vdd) * i(vdd)
let power_nw = stage_nw - 1e9 * v(vdd_iso) * i(vdd_iso)
let iso_y_a_low = v(y)[0]
let iso_y_a_mid = v(y)[1]
let iso_y_a_high = v(y)[2]
let stage_nw_a_low = stage_nw[0]
let stage_nw_a_mid = stage_nw[1]
let stage_nw_a_high = stage_nw[2]
let stage_leak_nw = vecmax(stage_nw)
let iso_leak_nw = vecmax(power_nw)
print iso_y_a_low
print iso_y_a_mid
print iso_y_a_high
print stage_nw_a_low
print stage_nw_a_mid
print stage_nw_a_high
print stage_leak_nw
print iso_leak_nw

* release ISO and drive A low, then high
alter viso dc = 0
dc va 0 3.3 3.3
let open_y_a_low = v(y)[0]
let open_y_a_high = v(y)[1]
print open_y_a_low
print open_y_a_high
.endc
.end
