module small (
    input  wire       clk,
    input  wire       reset,
    input  wire       reset_n,
    input  wire       enable,
    input  wire       load,
    input  wire       data,
    output reg  [3:0] count,
    output wire       wrap,
    output reg        wrapped,
    output reg        held
);

    always @(posedge clk)
        if (reset)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

    assign wrap = enable & (count == 4'hf);

    // sticky wrap flag, cleared at once by reset_n
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            wrapped <= 1'b0;
        else
            wrapped <= wrapped | wrap;

    // loadable register without a reset. Yosys folds the counter's enable into logic
    // in front of plain registers, because of its synchronous reset, so only this
    // register maps to an enable cell.
    always @(posedge clk)
        if (load)
            held <= data;

endmodule
