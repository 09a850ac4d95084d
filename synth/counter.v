// Four-bit up and down counter

module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       up,
    output reg  [3:0] count
);

    // count on the rising clock edge, and clear at once while reset_n is low
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else if (up)
            count <= count + 4'd1;
        else
            count <= count - 4'd1;

endmodule
