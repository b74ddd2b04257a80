// lsup_fb_x1: level shifter VDD (1.2 V) -> VDDH (3.3 V); logically a buffer, X = A.
// Functional model in the style of sg13g2_stdcell.v (no supply ports);
// flow/verilog.py adds the specify delays from Liberty into build/views/coshift.v.
module lsup_fb_x1 (X, A);

	output X;
	input A;

	// Function

	buf (X, A);

endmodule
