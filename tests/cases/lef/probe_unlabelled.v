// probe: output Q has no labelled pin shape in the test layout
module probe (D, Q);
  input D;
  output Q;
endmodule
