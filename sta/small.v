module small (
    input  wire       clk,
    input  wire       reset,
    input  wire       enable,
    output reg  [3:0] count,
    output wire       wrap
);

    always @(posedge clk)
        if (reset)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

    assign wrap = enable & (count == 4'hf);

endmodule
