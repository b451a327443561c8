// skordel_dicelatch2_1: two DICE latches sharing LOAD, transparent while LOAD is high
`timescale 1ns/10ps
`celldefine
module skordel_dicelatch2_1 (D0, D1, LOAD, Q0, Q1);
  input D0, D1, LOAD;
  output Q0, Q1;
  reg state0, state1;

  always @(D0 or LOAD)
    if (LOAD)
      state0 <= D0;

  always @(D1 or LOAD)
    if (LOAD)
      state1 <= D1;

  assign Q0 = state0;
  assign Q1 = state1;
  // specify: written by python -m skordel.views.specify from lib/skordel_typ_1p20V_25C.lib
  specify
    (D0 => Q0) = (0.385, 0.393);
    (posedge LOAD => (Q0 +: D0)) = (0.375, 0.364);
    (D1 => Q1) = (0.380, 0.390);
    (posedge LOAD => (Q1 +: D1)) = (0.367, 0.363);
    $setuphold(negedge LOAD, posedge D0, 3.101, -0.151);
    $setuphold(negedge LOAD, negedge D0, 2.641, -0.163);
    $setuphold(negedge LOAD, posedge D1, 3.111, -0.154);
    $setuphold(negedge LOAD, negedge D1, 2.629, -0.156);
  endspecify
endmodule
`endcelldefine
