LSUP VDD-off probe at fast, -40 C
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.temp -40
.param vdd=1.32 vddh=3.6
.include lsup_vdd_off.inc
.end
