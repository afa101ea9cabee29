// ==========================================================================
// flop_to_flop.v  Two dfrtp_4 flops in series for the path check
// ==========================================================================

module flop_to_flop (clk, rst_n, d, q);
    input  clk;
    input  rst_n;
    input  d;
    output q;

    wire   q1;

    sky130_fd_sc_hd__dfrtp_4 ff1 (.CLK(clk), .D(d),  .RESET_B(rst_n), .Q(q1));
    sky130_fd_sc_hd__dfrtp_4 ff2 (.CLK(clk), .D(q1), .RESET_B(rst_n), .Q(q));
endmodule
