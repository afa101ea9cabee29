// ==========================================================================
// negative_latch.v  One latch transparent while its enable is low
// ==========================================================================

module negative_latch (
    input  wire enable_n,
    input  wire d,
    output reg  q
);

    always @* begin
        if (!enable_n)
            q = d;
    end

endmodule
