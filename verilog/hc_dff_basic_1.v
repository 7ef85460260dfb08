// Positive-edge D flip-flop with one clock pin.
`timescale 1ns/10ps
`celldefine
module hc_dff_basic_1 (Q, CLK, D);

  output Q;
  input CLK, D;

  reg state;

  always @(posedge CLK)
    state <= D;

  buf (Q, state);

  specify
  endspecify

endmodule
`endcelldefine
