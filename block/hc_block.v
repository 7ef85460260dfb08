// Two shift chains of hc_dff_basic_1 from one serial input, voted bit by bit by C-elements.
module hc_block (
    input  wire       clk,
    input  wire       si,        // serial input of both chains
    output reg  [7:0] voted      // voted byte, registered in kit flip-flops
);

    wire [7:0] chain_a;
    wire [7:0] chain_b;
    wire [7:0] vote;
    wire [8:0] into_a = {chain_a, si};
    wire [8:0] into_b = {chain_b, si};

    // SHIFT CHAINS
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : bit_
            hc_dff_basic_1 flop_a (
                .CLK(clk),
                .D  (into_a[i]),
                .Q  (chain_a[i])
            );
            hc_dff_basic_1 flop_b (
                .CLK(clk),
                .D  (into_b[i]),
                .Q  (chain_b[i])
            );

            // VOTERS
`ifdef HC_CELEM_KIT
            // Stand-in for hc_celem_1 from kit gates: a majority with the registered
            // vote as its third input holds the last value while the chains disagree.
            assign vote[i] = (chain_a[i] & chain_b[i]) | ((chain_a[i] | chain_b[i]) & voted[i]);
`else
            hc_celem_1 voter (
                .A(chain_a[i]),
                .B(chain_b[i]),
                .Y(vote[i])
            );
`endif
        end
    endgenerate

    // OUTPUT REGISTER
    always @(posedge clk)
        voted <= vote;

endmodule
