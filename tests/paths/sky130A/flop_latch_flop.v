// ==========================================================================
// flop_latch_flop.v  dfrtp_4, dlxtp_1 and dfrtp_4 for the latch paths
// ==========================================================================

module flop_latch_flop (clk, gclk, rst_n, d, q);
    input  clk;
    input  gclk;
    input  rst_n;
    input  d;
    output q;

    wire   q1;
    wire   lq;

    sky130_fd_sc_hd__dfrtp_4 ff1 (.CLK(clk),   .D(d),  .RESET_B(rst_n), .Q(q1));
    sky130_fd_sc_hd__dlxtp_1 lat (.GATE(gclk), .D(q1), .Q(lq));
    sky130_fd_sc_hd__dfrtp_4 ff2 (.CLK(clk),   .D(lq), .RESET_B(rst_n), .Q(q));
endmodule
