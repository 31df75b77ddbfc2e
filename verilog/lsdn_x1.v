`timescale 1ns/10ps
`celldefine
module lsdn_x1 (A, X
`ifdef USE_POWER_PINS
	, VDD, VSS
`endif
	);

	input A;
	output X;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif

	buf (X, A);

	// cell_rise, cell_fall of stilt_typ_1p2V_3p3V_25C at the second input slew and 0.05 pF
	specify
		(posedge A => (X : A)) = (0.57485, 0.63635);
		(negedge A => (X : A)) = (0.57485, 0.63635);
	endspecify

endmodule
`endcelldefine
