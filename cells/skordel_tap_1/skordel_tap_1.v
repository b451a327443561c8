// skordel_tap_1: well and substrate tie, one site
`timescale 1ns/10ps
`celldefine
module skordel_tap_1 ();
endmodule
`endcelldefine
