// skordel_dicelatch_1: DICE latch, transparent while LOAD is high
`timescale 1ns/10ps
`celldefine
module skordel_dicelatch_1 (D, LOAD, Q);
  input D, LOAD;
  output Q;
  reg state;

  always @(D or LOAD)
    if (LOAD)
      state <= D;

  assign Q = state;
  // specify: written by python -m skordel.views.specify from lib/skordel_typ_1p20V_25C.lib
  specify
    (D => Q) = (0.364, 0.378);
    (posedge LOAD => (Q +: D)) = (0.355, 0.352);
    $setuphold(negedge LOAD, posedge D, 3.079, -0.141);
    $setuphold(negedge LOAD, negedge D, 2.612, -0.152);
  endspecify
endmodule
`endcelldefine
