LSUP_X1 power-up probe
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param cx=0 cxb=0

* LSUP_X1 with added latch capacitance
* This is cells/LSUP_X1.spice with CX and CXB added, because ngspice cannot attach a part to a net inside a subcircuit. Keep the devices equal to that file.
.subckt LSUP_X1_LOADED A Y VDD VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI AN A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN1 X A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN2 XB AN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP1 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP2 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMNO Y X VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMPO Y X VDDH VDDH sg13_hv_pmos w=1.6u l=0.45u ng=1
CX X VSS {cx}
CXB XB VSS {cxb}
.ends

* VDD and A held at 0 V, VDDH ramped over 10 us
VDD vdd 0 0
VA a 0 0
VDDH vddh 0 pwl(0 0 10u 3.3)
XDUT a y vdd vddh 0 LSUP_X1_LOADED

.control
* step the capacitance on X, then put 1 fF on XB
* Every meas goes to /dev/null, because the runner reads each "name = value" line as a figure.
let step = 0
while step le 6
  if step le 5
    set label = x$&step
    let farads = step * 1e-15
    alterparam cx = $&farads
    alterparam cxb = 0
  else
    set label = xb1
    alterparam cx = 0
    alterparam cxb = 1e-15
  end
  reset
  tran 10n 10u 0 10n
  meas tran y_end find v(y) at=10u > /dev/null
  meas tran x_end find v(xdut.x) at=10u > /dev/null
  meas tran xb_end find v(xdut.xb) at=10u > /dev/null
  meas tran current find i(vddh) at=10u > /dev/null
  meas tran supply find v(vddh) at=10u > /dev/null
  let {$label}ff_y_pct = 100 * y_end / supply
  let {$label}ff_x_v = x_end
  let {$label}ff_xb_v = xb_end
  let {$label}ff_vddh_ua = -1e6 * current
  print {$label}ff_y_pct
  print {$label}ff_x_v
  print {$label}ff_xb_v
  print {$label}ff_vddh_ua
  let step = step + 1
end
.endc
.end
