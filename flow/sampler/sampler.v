// Sampler block: every row cell of the library, placed and routed; the flow adds tap and fill
module sampler (D, LOAD, CLK, Q);
  input D, LOAD, CLK;
  output Q;
  wire chain1, chain2, chain3, chain4, chain5, chain6, chain7, chain8, chain9, chain10, chain11, chain12, chain13;

  // DICE latches, each Q to the next D
  skordel_dicelatch_1 latch0 (.D(D), .LOAD(LOAD), .Q(chain1));
  skordel_dicelatch_1 latch1 (.D(chain1), .LOAD(LOAD), .Q(chain2));
  skordel_dicelatch_1 latch2 (.D(chain2), .LOAD(LOAD), .Q(chain3));
  skordel_dicelatch_1 latch3 (.D(chain3), .LOAD(LOAD), .Q(chain4));

  // isolated-well latches and two-bit slices, two of each so that the placer can give them both row orientations
  skordel_dicelatchiso_1 iso0 (.D(chain4), .LOAD(LOAD), .Q(chain5));
  skordel_dicelatchiso_1 iso1 (.D(chain5), .LOAD(LOAD), .Q(chain6));
  skordel_dicelatch2_1 slice0 (.D0(chain6), .D1(chain7), .LOAD(LOAD), .Q0(chain7), .Q1(chain8));
  skordel_dicelatch2_1 slice1 (.D0(chain8), .D1(chain9), .LOAD(LOAD), .Q0(chain9), .Q1(chain10));

  // reference and DICE flip-flops on CLK, two of each for the two row orientations
  skordel_dff_1 flop0 (.D(chain10), .CLK(CLK), .Q(chain11));
  skordel_dff_1 flop1 (.D(chain11), .CLK(CLK), .Q(chain12));
  skordel_diceff_1 flop2 (.D(chain12), .CLK(CLK), .Q(chain13));
  skordel_diceff_1 flop3 (.D(chain13), .CLK(CLK), .Q(Q));
endmodule
