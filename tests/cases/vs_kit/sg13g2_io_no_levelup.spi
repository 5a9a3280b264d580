* IO library stub without sg13g2_LevelUp
.subckt sg13g2_LevelUpInv vdd iovdd vss i o
.ends sg13g2_LevelUpInv
