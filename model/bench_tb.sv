`timescale 1ns / 1ps

module bench_tb;

    localparam real CLOCK_NS = 1000.0 / 48.0;
    localparam real UPDATE_NS = 12 * CLOCK_NS;
    localparam real FIRST_UPDATE_NS = 1.5 * CLOCK_NS;
    localparam real RESET_END_NS = 15.1;
    localparam real SAMPLE_NS = 0.25;
    localparam int MAX_UPDATES = 65536;

    logic       clk = 1'b0;
    logic       resetn = 1'b0;
    logic [9:0] code = '0;
    logic [3:0] trim;
    logic [4:0] offset;
    real        iout;

    int   codes[MAX_UPDATES];
    int   updates;
    bit   ready = 1'b0;
    real  sums[MAX_UPDATES];
    int   counts[MAX_UPDATES];
    string codes_file, means_file;

    shodac_model dut (.clk, .resetn, .code, .trim, .offset, .iout);

    // plusargs and the code of each update
    initial begin
        int file, value, trim_code, offset_code;
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("means=%s", means_file)) $fatal(1, "no +means=FILE");
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 8;
        if (!$value$plusargs("offset=%d", offset_code)) offset_code = 16;
        trim = trim_code;
        offset = offset_code;
        file = $fopen(codes_file, "r");
        if (file == 0) $fatal(1, "cannot open %s", codes_file);
        updates = 0;
        while ($fscanf(file, "%d", value) == 1) begin
            if (value < 0 || value > 1023) $fatal(1, "code %0d is out of range", value);
            if (updates == MAX_UPDATES) $fatal(1, "more than %0d codes", MAX_UPDATES);
            codes[updates] = value;
            updates++;
        end
        if (!$feof(file)) $fatal(1, "%s holds something that is not a code", codes_file);
        $fclose(file);
        if (updates == 0) $fatal(1, "%s holds no codes", codes_file);
        ready = 1'b1;
    end

    // clock edges placed on absolute times, so that rounding to 1 ps never accumulates
    initial begin
        longint half;
        half = 0;
        forever begin
            half++;
            #(half * CLOCK_NS / 2 - $realtime);
            clk = half[0];
        end
    end

    initial begin
        #(RESET_END_NS);
        resetn = 1'b1;
    end

    // each code goes to the pins half an update before the falling edge that latches it
    initial begin
        wait (ready);
        code = codes[0];
        for (int update = 1; update < updates; update++) begin
            #(CLOCK_NS + update * UPDATE_NS - UPDATE_NS / 2 - $realtime);
            code = codes[update];
        end
    end

    // mean output current of each update, over the window that the transistor benches read:
    // from phi2 of clock 1 of the next update, while vout shows this update's transfer
    initial begin
        real first, stop, time_now;
        int window, file;
        first = FIRST_UPDATE_NS + UPDATE_NS + CLOCK_NS / 2;
        wait (ready);
        stop = first + updates * UPDATE_NS;
        for (longint step = 0; (step + 0.5) * SAMPLE_NS < stop; step++) begin
            time_now = (step + 0.5) * SAMPLE_NS;
            #(time_now - $realtime);
            if (time_now >= first) begin
                window = int'($floor((time_now - first) / UPDATE_NS));
                if (window < updates) begin
                    sums[window] += iout;
                    counts[window]++;
                end
            end
        end
        file = $fopen(means_file, "w");
        if (file == 0) $fatal(1, "cannot write %s", means_file);
        for (int update = 0; update < updates; update++) begin
            if (counts[update] == 0) $fatal(1, "update %0d has no samples", update);
            $fwrite(file, "%0d %0d %.9e\n", update, codes[update], sums[update] / counts[update]);
        end
        $fclose(file);
        $finish;
    end

endmodule
