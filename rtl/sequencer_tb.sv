`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF_CLOCK_NS = 1000.0 / 96.0;
    localparam int  SEED = 40;
    localparam int  RANDOM_CODES = 40;
    localparam int  LEAST_LEVEL_CHECKS = 150;
    localparam int  SHOWN_FAILURES = 10;

    // expected level from the nominal parameters
    localparam real FULL_SCALE_A = 20e-3;
    localparam real POLE = 0.2;
    // the nominal vtoi_zero equals vcm, so the nominal model has no pedestal
    localparam real PEDESTAL_A = 0.0;
    localparam real TOLERANCE_A = 0.0005 * FULL_SCALE_A;

    logic       clk = 1'b0;
    logic       resetn = 1'b0;
    logic [9:0] code = '0;
    logic [3:0] trim = 4'd8;
    logic [4:0] offset = 5'd16;

    logic dac_bit, share, xfer, rst;
    real  vdac, vint, vout, iout;

    sequencer sequencer (.clk, .resetn, .code, .dac_bit, .share, .xfer, .rst);

    shodac_analog analog (.clk, .dac_bit, .share, .xfer, .rst, .trim, .offset, .vdac, .vint, .vout, .iout);

    always #(HALF_CLOCK_NS) clk = ~clk;

    // reference sequence
    int         clock_number = 0;
    bit         in_reset = 0;
    bit         bit_known = 0;
    bit         full_update = 0;
    logic [9:0] code_register = '0;
    logic [9:0] converting = '0;
    logic       bit_expected = 1'b0;
    real        level_tracked = PEDESTAL_A;
    real        level_shown = PEDESTAL_A;

    int seed = SEED;
    int failures = 0;
    int enable_checks = 0;
    int level_checks = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("%10.3f ns, clock %0d: %s", $realtime, clock_number, message);
    endfunction

    function automatic void check_enable(string name, logic actual, logic expected);
        enable_checks++;
        if (actual !== expected) fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endfunction

    always @(negedge resetn) begin
        code_register = '0;
        bit_expected = 1'b0;
    end

    // BIT is used in phi1, so it is checked at the rising edge
    always @(posedge clk) begin
        if (!resetn && !in_reset) begin
            clock_number = 12;
            full_update = 0;
        end else if (clock_number != 0) begin
            clock_number = clock_number % 12 + 1;
        end
        in_reset = !resetn;

        if (bit_known) check_enable("BIT", dac_bit, bit_expected);

        if (clock_number == 1) begin
            full_update = 1;
            level_shown = level_tracked;
        end
    end

    // SHARE, XFER and RST are used in phi2, so they are checked at the falling edge
    always @(negedge clk) begin
        if (clock_number != 0) begin
            check_enable("SHARE", share, clock_number <= 10);
            check_enable("XFER", xfer, clock_number == 11);
            check_enable("RST", rst, clock_number == 12);
        end

        if (clock_number == 11)
            level_tracked = POLE * level_tracked + (1.0 - POLE) * (PEDESTAL_A + FULL_SCALE_A * converting / 1024.0);

        // the output is held through clocks 11 and 12, so the level is read before the latch
        if (clock_number == 12 && full_update) begin
            level_checks++;
            if (iout - level_shown > TOLERANCE_A || level_shown - iout > TOLERANCE_A)
                fail($sformatf("IOUT is %.4f mA, expected %.4f mA", iout * 1e3, level_shown * 1e3));
        end

        if (clock_number == 12) converting = resetn ? code : '0;
        if (clock_number != 0) bit_known = 1;
        if (!resetn) begin
            code_register = '0;
            bit_expected = 1'b0;
        end else if (clock_number == 12) begin
            code_register = code;
            bit_expected = code[0];
        end else if (clock_number <= 9) begin
            bit_expected = code_register[clock_number];
        end else begin
            bit_expected = 1'b0;
        end
    end

    // stimulus: each change lands 1 to 19 ns after a rising edge of a random clock, never on an edge
    task automatic apply(logic [9:0] value, int updates);
        repeat ($urandom_range(0, 11)) @(posedge clk);
        #($urandom_range(1, 19));
        code = value;
        repeat (12 * updates) @(posedge clk);
    endtask

    task automatic reset_pulse(int clocks);
        repeat ($urandom_range(0, 11)) @(posedge clk);
        #($urandom_range(1, 19));
        resetn = 1'b0;
        repeat (clocks) @(posedge clk);
        #($urandom_range(1, 19));
        resetn = 1'b1;
    endtask

    initial begin
        void'($urandom(seed));

        // the code register holds zero in reset while the sequence runs
        code = 10'd1023;
        repeat (30) @(posedge clk);
        #($urandom_range(1, 19));
        resetn = 1'b1;

        apply(10'd0, 5);
        apply(10'd1, 5);
        apply(10'd512, 5);
        apply(10'd1023, 5);
        apply(10'd0, 5);
        apply(10'd511, 5);
        apply(10'd2, 5);
        apply(10'd341, 5);
        apply(10'd682, 5);

        // reset from full scale falls like a step to code 0
        apply(10'd1023, 6);
        reset_pulse(70);
        repeat (12 * 2) @(posedge clk);

        for (int k = 0; k < RANDOM_CODES; k++) begin
            apply($urandom_range(0, 1023), $urandom_range(2, 4));
            if (k % 10 == 9) reset_pulse($urandom_range(1, 40));
        end
        repeat (12 * 3) @(posedge clk);

        if (level_checks < LEAST_LEVEL_CHECKS)
            fail($sformatf("only %0d levels were checked", level_checks));
        $display("checked %0d enables and %0d levels", enable_checks, level_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
