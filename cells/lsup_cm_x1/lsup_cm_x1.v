// lsup_cm_x1: level shifter VDD (1.2 V) -> VDDH (3.3 V); logically a buffer, X = A.
// Functional model in the style of sg13g2_stdcell.v (no supply ports), its ports in
// the order of lsup_cm_x1.json (flow/verilog.py refuses another);
// flow/verilog.py adds the specify delays from Liberty into build/views/coshift.v.
module lsup_cm_x1 (A, X);

	input A;
	output X;

	// Function

	buf (X, A);

endmodule
