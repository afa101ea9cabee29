// ==========================================================================
// flop_latch_flop.v  dfrbp_2, dlhq_1 and dfrbp_2 for the latch paths
// ==========================================================================

module flop_latch_flop (clk, gclk, rst_n, d, q);
    input  clk;
    input  gclk;
    input  rst_n;
    input  d;
    output q;

    wire   q1;
    wire   lq;

    sg13g2_dfrbp_2 ff1 (.CLK(clk),   .D(d),  .RESET_B(rst_n), .Q(q1), .Q_N());
    sg13g2_dlhq_1  lat (.GATE(gclk), .D(q1), .Q(lq));
    sg13g2_dfrbp_2 ff2 (.CLK(clk),   .D(lq), .RESET_B(rst_n), .Q(q),  .Q_N());
endmodule
