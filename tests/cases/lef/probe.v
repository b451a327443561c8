// probe: one input pin, for the LEF writer tests
module probe (D);
  input D;
endmodule
