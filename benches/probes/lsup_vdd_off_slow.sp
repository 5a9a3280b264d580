LSUP VDD-off probe at slow, -40 C
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=1.08 vddh=3.0
.include lsup_vdd_off.inc
.end
