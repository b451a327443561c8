// Sampler block: every row cell of the library, placed and routed; the flow adds tap and fill
module sampler (D, LOAD, Q);
  input D, LOAD;
  output Q;
  wire chain1, chain2, chain3, chain4, chain5, chain6, chain7;

  // DICE latches and two-bit slices, each Q to the next D; two slices, so that both row orientations occur
  skordel_dicelatch_1 latch0 (.D(D), .LOAD(LOAD), .Q(chain1));
  skordel_dicelatch_1 latch1 (.D(chain1), .LOAD(LOAD), .Q(chain2));
  skordel_dicelatch_1 latch2 (.D(chain2), .LOAD(LOAD), .Q(chain3));
  skordel_dicelatch_1 latch3 (.D(chain3), .LOAD(LOAD), .Q(chain4));
  skordel_dicelatch2_1 slice0 (.D0(chain4), .D1(chain5), .LOAD(LOAD), .Q0(chain5), .Q1(chain6));
  skordel_dicelatch2_1 slice1 (.D0(chain6), .D1(chain7), .LOAD(LOAD), .Q0(chain7), .Q1(Q));
endmodule
