// Four-bit incrementer with no register

module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       up,
    input  wire [3:0] value,
    output wire [3:0] count
);

    // add or subtract one
    assign count = up ? value + 4'd1 : value - 4'd1;

endmodule
