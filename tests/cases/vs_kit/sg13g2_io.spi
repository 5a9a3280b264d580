* sg13g2_LevelUp stub, ports in the kit's order
.subckt sg13g2_LevelUp vdd iovdd vss i o
.ends sg13g2_LevelUp
