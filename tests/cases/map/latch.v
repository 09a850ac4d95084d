// Four-bit latch, transparent while the clock is high

module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       up,
    output reg  [3:0] count
);

    // follow the step while clk is high
    always @*
        if (clk)
            count = up ? 4'd1 : 4'd0;

endmodule
