`timescale 1ns / 1ps

module model_tb;

    logic       clk = 1'b0;
    logic       resetn = 1'b0;
    logic [9:0] code = 10'd1023;
    logic [3:0] trim = 4'd8;
    logic [4:0] offset = 5'd16;
    real        iout;

    shodac_model model (.clk, .resetn, .code, .trim, .offset, .iout);

    always #(1000.0 / 96.0) clk = ~clk;

    // twelve updates at code 1023 leave 0.2^11 of the step
    initial begin
        #100 resetn = 1'b1;
        #3000 $display("iout = %.6e", iout);
        $finish;
    end

endmodule
