// Two shift chains of hc_dff_basic_1 voted bit by bit by C-elements, with a running sum of the votes
// and a master-slave pair of hc_latch_dice_1 on the serial input.
module hc_block (
    input  wire        clk,
    input  wire        rst_n,     // clears the mismatch flag only
    input  wire        si,        // serial input of both chains
    output reg  [7:0]  voted,     // voted byte, registered
    output reg  [15:0] total,     // running sum of the voted bytes
    output reg         mismatch,  // set once the chains have disagreed
    output wire        relayed    // si through the latch pair, one cycle late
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

    // LATCH PAIR
    wire clk_n = ~clk;
    wire held;

    hc_latch_dice_1 latch_m (
        .GATE(clk_n),
        .D   (si),
        .Q   (held)
    );
    hc_latch_dice_1 latch_s (
        .GATE(clk),
        .D   (held),
        .Q   (relayed)
    );

    // INFERRED REGISTERS
    always @(posedge clk) begin
        voted <= vote;
        total <= total + voted;
    end

    // RESET REGISTER
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            mismatch <= 1'b0;
        else if (chain_a != chain_b)
            mismatch <= 1'b1;

endmodule
