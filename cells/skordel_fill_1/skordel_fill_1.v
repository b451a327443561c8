// skordel_fill_1: filler, one site
`timescale 1ns/10ps
`celldefine
module skordel_fill_1 ();
endmodule
`endcelldefine
