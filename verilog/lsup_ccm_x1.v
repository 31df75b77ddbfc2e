`timescale 1ns/10ps
`celldefine
module lsup_ccm_x1 (A, X
`ifdef USE_POWER_PINS
	, VDD, VDDH, VSS
`endif
	);

	input A;
	output X;
`ifdef USE_POWER_PINS
	inout VDD, VDDH, VSS;
`endif

	buf (X, A);

	// cell_rise, cell_fall of stilt_typ_1p2V_3p3V_25C at the second input slew and 0.05 pF
	specify
		(posedge A => (X : A)) = (1.42152, 1.43789);
		(negedge A => (X : A)) = (1.42152, 1.43789);
	endspecify

endmodule
`endcelldefine
