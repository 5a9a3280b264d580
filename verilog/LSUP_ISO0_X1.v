// made by: python -m estuary verilog LSUP_ISO0_X1 --lib lib/estuary_typ_1p20V_3p30V_25C.lib
// Delays are cell_rise and cell_fall of estuary_typ_1p20V_3p30V_25C at the middle entry of each index (input transition 0.216 ns, load 0.01488 pF).
`timescale 1ns/10ps
`celldefine
module LSUP_ISO0_X1 (Y, A, ISO
`ifdef USE_POWER_PINS
	, VDD, VDDH, VSS
`endif
);

	output Y;
	input A;
	input ISO;
`ifdef USE_POWER_PINS
	input VDD;
	input VDDH;
	input VSS;
`endif

	assign Y = A & ~ISO;

	specify
		if (!ISO) (A => Y) = (0.62792, 0.76416);
		if (A) (ISO => Y) = (0.64182, 0.81058);
	endspecify

endmodule
`endcelldefine
