// made by: python -m estuary verilog ISO_AND_X1 --lib lib/estuary_typ_1p20V_3p30V_25C.lib
// Delays are cell_rise and cell_fall of estuary_typ_1p20V_3p30V_25C at the middle entry of each index (input transition 0.216 ns, load 0.01388 pF).
`timescale 1ns/10ps
`celldefine
module ISO_AND_X1 (Y, A, ISO
`ifdef USE_POWER_PINS
	, VDD, VSS
`endif
);

	output Y;
	input A;
	input ISO;
`ifdef USE_POWER_PINS
	input VDD;
	input VSS;
`endif

	assign Y = A & ~ISO;

	specify
		if (!ISO) (A => Y) = (0.2099, 0.20096);
		if (A) (ISO => Y) = (0.22906, 0.23905);
	endspecify

endmodule
`endcelldefine
