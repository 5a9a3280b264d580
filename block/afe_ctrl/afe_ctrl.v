// afe_ctrl
// Kit flip-flops around the library's 3.3 V interface cells.

module afe_ctrl (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       iso,
    input  wire [1:0] d,
    input  wire       hv_in,
    output wire [1:0] hv_out,
    output wire       q
);

  wire [1:0] d_q;
  wire       hv_in_low;
  wire       hv_in_q;
  wire       gated;

  // registers drive the up shifters
  sg13g2_dfrbpq_1 d0_reg (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(d_q[0]));
  sg13g2_dfrbpq_1 d1_reg (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(d_q[1]));
  LSUP_X1 up (.A(d_q[0]), .Y(hv_out[0]));
  LSUP_ISO0_X1 up_iso (.A(d_q[1]), .ISO(iso), .Y(hv_out[1]));

  // the 3.3 V input comes down and is registered
  LSDN_X1 down (.A(hv_in), .Y(hv_in_low));
  sg13g2_dfrbpq_1 in_reg (.CLK(clk), .RESET_B(rst_n), .D(hv_in_low), .Q(hv_in_q));

  // the registered input passes the isolation AND
  ISO_AND_X1 gate (.A(hv_in_q), .ISO(iso), .Y(gated));
  sg13g2_dfrbpq_1 out_reg (.CLK(clk), .RESET_B(rst_n), .D(gated), .Q(q));

endmodule
