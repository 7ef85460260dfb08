// Well and substrate ties, no logic.
`timescale 1ns/10ps
`celldefine
module hc_tap_dh ();

  specify
  endspecify

endmodule
`endcelldefine
