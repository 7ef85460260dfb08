module small (clk,
    rst_n,
    si,
    voted,
    mismatch);
 input clk;
 input rst_n;
 input si;
 output [1:0] voted;
 output mismatch;

 wire _000_;
 wire _001_;
 wire a0;
 wire b0;
 wire vote0;
 wire [1:0] sum;

 // a comment that names hc_dff_basic_1 spare (.D(x));
 hc_dff_basic_1 \bit_[0].flop_a  (.CLK(clk),
    .D(si),
    .Q(a0));
 hc_dff_basic_1 \bit_[0].flop_b  (.CLK(clk),
    .D(si),
    .Q(b0));
 hc_celem_1 \bit_[0].voter  (.A(a0),
    .B(b0),
    .Y(vote0));
 (* keep *) hc_dff_basic_1 \voted[0]$_DFF_P_  (.CLK(clk),
    .D(vote0),
    .Q(voted[0]));
 hc_dff_basic_1 \voted[1]$_DFF_P_  (.CLK(clk),
    .D(sum[1]),
    .Q(voted[1]));
 sg13g2_dfrbpq_1 \mismatch$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(_001_),
    .Q(mismatch),
    .CLK(clk));
 sg13g2_xor2_1 _1_ (.A(a0),
    .B(b0),
    .X(_001_));
 adder u_add (.a(voted),
    .y(sum));
 assign _000_ = 1'b0;
endmodule
module adder (a,
    y);
 input [1:0] a;
 output [1:0] y;

 sg13g2_inv_1 _1_ (.A(a[0]),
    .Y(y[0]));
 sg13g2_xor2_1 _2_ (.A(a[0]),
    .B(a[1]),
    .X(y[1]));
endmodule
