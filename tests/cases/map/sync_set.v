// Four-bit counter with synchronous set

module counter (
    input  wire       clk,
    input  wire       set,
    input  wire       up,
    output reg  [3:0] count
);

    // set every bit on the clock edge while set is high
    always @(posedge clk)
        if (set)
            count <= 4'hf;
        else if (up)
            count <= count + 4'd1;
        else
            count <= count - 4'd1;

endmodule
