* sg13g2_LevelDown stub with its secondary protection, ports in the kit's order
.subckt sg13g2_SecondaryProtection iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
XDN iovss core dantenna l=3.1um w=0.64um
XDP core iovdd dpantenna l=0.64um w=4.98um
.ends sg13g2_SecondaryProtection

.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Xsecondprot iovdd iovss pad padres sg13g2_SecondaryProtection
.ends sg13g2_LevelDown
