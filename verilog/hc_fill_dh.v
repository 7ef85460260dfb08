// Filler with rails, wells and ties, no logic.
`timescale 1ns/10ps
`celldefine
module hc_fill_dh ();

  specify
  endspecify

endmodule
`endcelldefine
