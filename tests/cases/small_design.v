// ==========================================================================
// small_design.v  Shift register, counter, output stage, capture flop and latch
// ==========================================================================

module small_design (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       serial_in,
    input  wire       sample,
    input  wire       scan_enable,
    input  wire       scan_in,
    output wire [3:0] shift,
    output wire [3:0] count,
    output reg        flag,
    output reg        captured,
    output reg  [3:0] held
);

    reg [3:0] shift_q;
    reg [3:0] count_q;

    // Shift register
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            shift_q <= 4'b0000;
        else
            shift_q <= {shift_q[2:0], serial_in};
    end

    // Counter
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count_q <= 4'd0;
        else
            count_q <= count_q + 4'd1;
    end

    // Output stage
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            flag <= 1'b0;
        else
            flag <= shift_q[3] ^ count_q[3];
    end

    // Capture flop without reset, taking scan_in while scan_enable is high
    always @(posedge clk) begin
        if (scan_enable)
            captured <= scan_in;
        else
            captured <= flag;
    end

    // Count latch, transparent while sample is high
    always @* begin
        if (sample)
            held = count_q;
    end

    assign shift = shift_q;
    assign count = count_q;

endmodule
