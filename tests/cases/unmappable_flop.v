// ==========================================================================
// unmappable_flop.v  One flop with both asynchronous set and clear
// ==========================================================================

// Yosys puts a flop with only a set or only a clear, on either clock edge,
// onto a clear flop by adding inverters, so this one has both.
module unmappable_flop (
    input  wire clk,
    input  wire set_n,
    input  wire rst_n,
    input  wire d,
    output reg  q
);

    always @(posedge clk or negedge set_n or negedge rst_n) begin
        if (!rst_n)
            q <= 1'b0;
        else if (!set_n)
            q <= 1'b1;
        else
            q <= d;
    end

endmodule
