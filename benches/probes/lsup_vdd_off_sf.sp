LSUP VDD-off probe at sf, -40 C
.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.temp -40
.param vdd=1.08 vddh=3.6
.include lsup_vdd_off.inc
.end
