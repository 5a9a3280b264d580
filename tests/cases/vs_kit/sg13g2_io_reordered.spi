* sg13g2_LevelUp stub, ports in another order
.subckt sg13g2_LevelUp i o iovdd vdd vss
.ends sg13g2_LevelUp
