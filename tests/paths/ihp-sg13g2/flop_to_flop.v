// ==========================================================================
// flop_to_flop.v  Two dfrbp_2 flops in series for the path check
// ==========================================================================

module flop_to_flop (clk, rst_n, d, q);
    input  clk;
    input  rst_n;
    input  d;
    output q;

    wire   q1;

    sg13g2_dfrbp_2 ff1 (.CLK(clk), .D(d),  .RESET_B(rst_n), .Q(q1), .Q_N());
    sg13g2_dfrbp_2 ff2 (.CLK(clk), .D(q1), .RESET_B(rst_n), .Q(q),  .Q_N());
endmodule
