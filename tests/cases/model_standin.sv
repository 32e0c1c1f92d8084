`timescale 1ns / 1ps

// stand-in for the model that shows the testbench's timing: the latched code, or with RAMP the time
module shodac_model (
    input  logic       clk, resetn,
    input  logic [9:0] code,
    input  logic [3:0] trim,
    input  logic [4:0] offset,
    output real        iout
);

    logic dac_bit, share, xfer, rst;

    sequencer order (.clk, .resetn, .code, .dac_bit, .share, .xfer, .rst);

`ifdef RAMP
    always #0.05 iout = $realtime;
`else
    always @* iout = order.code_held;
`endif

endmodule
