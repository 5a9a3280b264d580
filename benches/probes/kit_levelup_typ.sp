sg13g2_LevelUp probe at tt, 25 C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.2 vddh=3.3
.include kit_levelup.inc
.end
