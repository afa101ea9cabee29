// ==========================================================================
// positive_latch.v  Two latches transparent while their enable is high
// ==========================================================================

module positive_latch (
    input  wire       enable,
    input  wire [1:0] d,
    output reg  [1:0] q
);

    always @* begin
        if (enable)
            q = d;
    end

endmodule
