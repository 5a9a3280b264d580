* sg13g2_buf_1 stub, ports in the kit's order
.subckt sg13g2_buf_1 X A VDD VSS
.ends
