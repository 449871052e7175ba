module two_register (clk, data_in, data_out);
    input  clk;
    input  data_in;
    output data_out;

    wire stage;

    bistable__dff_1 reg1 (.CLK(clk), .D(data_in), .Q(stage));
    bistable__dff_1 reg2 (.CLK(clk), .D(stage), .Q(data_out));
endmodule
