`timescale 1ns/10ps
`celldefine
module iso_and_x1 (A, EN, X
`ifdef USE_POWER_PINS
	, VDD, VSS
`endif
	);

	input A, EN;
	output X;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif

	and (X, A, EN);

	// cell_rise, cell_fall of stilt_typ_1p2V_3p3V_25C at the second input slew and 0.05 pF
	specify
		(posedge A => (X : A)) = (0.237997, 0.202963);
		(negedge A => (X : A)) = (0.237997, 0.202963);
		(posedge EN => (X : EN)) = (0.24058, 0.208226);
		(negedge EN => (X : EN)) = (0.24058, 0.208226);
	endspecify

endmodule
`endcelldefine
