// afe_ctrl
// Kit flip-flops around the library's 3.3 V interface cells, three of each cell: one under a
// VDD strap, one under a VSS strap and one that the placer places.

module afe_ctrl (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       iso,
    input  wire [5:0] d,
    input  wire [3:0] hv_in,
    output wire [5:0] hv_out,
    output wire [3:0] q
);

  wire [5:0] d_q;
  wire [3:0] hv_in_low;
  wire [3:0] hv_in_q;
  wire [2:0] gated;

  // registers drive the up shifters
  sg13g2_dfrbpq_1 d0_reg (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(d_q[0]));
  sg13g2_dfrbpq_1 d1_reg (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(d_q[1]));
  sg13g2_dfrbpq_1 d2_reg (.CLK(clk), .RESET_B(rst_n), .D(d[2]), .Q(d_q[2]));
  sg13g2_dfrbpq_1 d3_reg (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(d_q[3]));
  sg13g2_dfrbpq_1 d4_reg (.CLK(clk), .RESET_B(rst_n), .D(d[4]), .Q(d_q[4]));
  sg13g2_dfrbpq_1 d5_reg (.CLK(clk), .RESET_B(rst_n), .D(d[5]), .Q(d_q[5]));
  LSUP_X1 up_vdd (.A(d_q[0]), .Y(hv_out[0]));
  LSUP_X1 up_vss (.A(d_q[1]), .Y(hv_out[1]));
  LSUP_X1 up_free (.A(d_q[2]), .Y(hv_out[2]));
  LSUP_ISO0_X1 up_iso_vdd (.A(d_q[3]), .ISO(iso), .Y(hv_out[3]));
  LSUP_ISO0_X1 up_iso_vss (.A(d_q[4]), .ISO(iso), .Y(hv_out[4]));
  LSUP_ISO0_X1 up_iso_free (.A(d_q[5]), .ISO(iso), .Y(hv_out[5]));

  // the 3.3 V inputs come down and are registered
  LSDN_X1 down_vdd (.A(hv_in[0]), .Y(hv_in_low[0]));
  LSDN_X1 down_vss (.A(hv_in[1]), .Y(hv_in_low[1]));
  LSDN_X1 down_free (.A(hv_in[2]), .Y(hv_in_low[2]));
  sg13g2_dfrbpq_1 in0_reg (.CLK(clk), .RESET_B(rst_n), .D(hv_in_low[0]), .Q(hv_in_q[0]));
  sg13g2_dfrbpq_1 in1_reg (.CLK(clk), .RESET_B(rst_n), .D(hv_in_low[1]), .Q(hv_in_q[1]));
  sg13g2_dfrbpq_1 in2_reg (.CLK(clk), .RESET_B(rst_n), .D(hv_in_low[2]), .Q(hv_in_q[2]));

  // the cross-coupled down shifter, placed freely
  LSDN_CC_X1 down_cc (.A(hv_in[3]), .Y(hv_in_low[3]));
  sg13g2_dfrbpq_1 in3_reg (.CLK(clk), .RESET_B(rst_n), .D(hv_in_low[3]), .Q(q[3]));

  // the registered inputs pass the isolation AND
  ISO_AND_X1 gate_vdd (.A(hv_in_q[0]), .ISO(iso), .Y(gated[0]));
  ISO_AND_X1 gate_vss (.A(hv_in_q[1]), .ISO(iso), .Y(gated[1]));
  ISO_AND_X1 gate_free (.A(hv_in_q[2]), .ISO(iso), .Y(gated[2]));
  sg13g2_dfrbpq_1 out0_reg (.CLK(clk), .RESET_B(rst_n), .D(gated[0]), .Q(q[0]));
  sg13g2_dfrbpq_1 out1_reg (.CLK(clk), .RESET_B(rst_n), .D(gated[1]), .Q(q[1]));
  sg13g2_dfrbpq_1 out2_reg (.CLK(clk), .RESET_B(rst_n), .D(gated[2]), .Q(q[2]));

endmodule
