LSUP VDD-off probe at typ, -40 C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp -40
.param vdd=1.2 vddh=3.3
.include lsup_vdd_off.inc
.end
