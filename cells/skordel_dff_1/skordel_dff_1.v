// skordel_dff_1: rising-edge flip-flop, the unhardened reference
`timescale 1ns/10ps
`celldefine
module skordel_dff_1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg state;

  always @(posedge CLK)
    state <= D;

  assign Q = state;
endmodule
`endcelldefine
