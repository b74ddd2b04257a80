// coshift cells: functional models from cells/*/*.v; specify delays (ns) are
// coshift_typ_1p20V_3p30V_25C cell_rise / cell_fall at input slew 0.6 ns and load
// 0.005 pF.  Written by flow/verilog.py; do not edit by hand.
`timescale 1ns/1ps

`celldefine
module lsup_cm_x1 (A, X);

	input A;
	output X;

	// Function

	buf (X, A);
  specify
    (A => X) = (0.677853, 0.673108);
  endspecify
endmodule
`endcelldefine

`celldefine
module lsup_fb_x1 (A, X);

	input A;
	output X;

	// Function

	buf (X, A);
  specify
    (A => X) = (0.988464, 0.730454);
  endspecify
endmodule
`endcelldefine

`celldefine
module lsup_kp_x1 (A, X);

	input A;
	output X;

	// Function

	buf (X, A);
  specify
    (A => X) = (0.908412, 0.661384);
  endspecify
endmodule
`endcelldefine
