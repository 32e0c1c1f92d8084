`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       resetn,
    input  logic [9:0] code,
    output logic       dac_bit,
    output logic       share,
    output logic       xfer,
    output logic       rst
);

    localparam logic [3:0] LAST_CLOCK = 4'd11;

    logic [3:0] count;
    logic [3:0] count_next;
    logic [9:0] code_held;
    logic       armed;

    // set once the first rising edge of a reset has been seen; cleared while out of reset
    always_ff @(posedge clk or posedge resetn)
        if (resetn) armed <= 1'b0;
        else        armed <= 1'b1;

    // the first rising edge of a reset moves the sequence to clock 12, so the
    // next falling edge latches the code; the sequence keeps running in reset.
    // written as the else branch so that an unknown armed flop also loads clock 12
    always_comb
        if (resetn || armed) count_next = (count >= LAST_CLOCK) ? 4'd0 : count + 4'd1;
        else                 count_next = LAST_CLOCK;

    // phi2 enables, registered on the rising edge
    always_ff @(posedge clk) begin
        count <= count_next;
        share <= count_next <= 4'd9;
        xfer  <= count_next == 4'd10;
        rst   <= count_next == LAST_CLOCK;
    end

    // code latch and phi1 enable, registered on the falling edge
    always_ff @(negedge clk or negedge resetn)
        if (!resetn) begin
            code_held <= '0;
            dac_bit   <= 1'b0;
        end else if (count == LAST_CLOCK) begin
            code_held <= code;
            dac_bit   <= code[0];
        end else if (count <= 4'd8) begin
            dac_bit   <= code_held[count + 4'd1];
        end else begin
            dac_bit   <= 1'b0;
        end

endmodule
