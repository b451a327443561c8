// skordel_diceff_1: rising-edge flip-flop with a DICE master and a DICE slave
`timescale 1ns/10ps
`celldefine
module skordel_diceff_1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg state;

  always @(posedge CLK)
    state <= D;

  assign Q = state;
endmodule
`endcelldefine
