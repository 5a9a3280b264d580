// made by: python -m estuary verilog LSDN_CC_X1 --lib lib/estuary_typ_1p20V_3p30V_25C.lib
// Delays are cell_rise and cell_fall of estuary_typ_1p20V_3p30V_25C at the middle entry of each index (input transition 0.216 ns, load 0.01043 pF).
`timescale 1ns/10ps
`celldefine
module LSDN_CC_X1 (Y, A
`ifdef USE_POWER_PINS
	, VDD, VDDH, VSS
`endif
);

	output Y;
	input A;
`ifdef USE_POWER_PINS
	input VDD;
	input VDDH;
	input VSS;
`endif

	assign Y = A;

	specify
		(A => Y) = (0.35974, 0.48237);
	endspecify

endmodule
`endcelldefine
