// coshift_block: the routed-block test of the library. Six kit flip-flops in
// the 1.2 V row domain (VDD) capture din; each drives one level shifter whose
// 3.3 V output (VDDH) is a block output. Every cell of cells/ is instantiated
// here, twice: block/pdn.tcl places the shifters in two rows under the VDDH
// straps (ls0..ls2 in the first, ls3..ls5 in the second), so each row holds
// one of every cell, as flop|shifter|flop|shifter...|lo_inv.
// Supplies are not ports here: OpenROAD's global_connect ties VDD/VDDH/VSS
// (block/pdn.tcl), and the PDN gives them pins.
module coshift_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [5:0] din,
    output wire [5:0] dout_h,
    output wire       dout5_l_n
);
  reg [5:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 6'b0;
    else        q <= din;

  // A 1.2 V output beside the last shifter: the kit cell on its right.
  sg13g2_inv_1 lo_inv (.A(q[5]), .Y(dout5_l_n));

  // Named instances: block/pdn.tcl places them by name under the VDDH straps.
  lsup_cm_x1 ls0 (.A(q[0]), .X(dout_h[0]));
  lsup_fb_x1 ls1 (.A(q[1]), .X(dout_h[1]));
  lsup_kp_x1 ls2 (.A(q[2]), .X(dout_h[2]));
  lsup_cm_x1 ls3 (.A(q[3]), .X(dout_h[3]));
  lsup_fb_x1 ls4 (.A(q[4]), .X(dout_h[4]));
  lsup_kp_x1 ls5 (.A(q[5]), .X(dout_h[5]));
endmodule
