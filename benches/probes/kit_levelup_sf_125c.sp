sg13g2_LevelUp probe at sf, 125 C
.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.temp 125
.param vdd=1.08 vddh=3.6
.include kit_levelup.inc
.end
