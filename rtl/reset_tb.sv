`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_CLOCK_NS = 1000.0 / 96.0;
    localparam int  SHOWN_UNKNOWNS = 10;

    logic       clk = 1'b0;
    logic       resetn = 1'b0;
    logic [9:0] code = 10'b1011001101;

    logic dac_bit, share, xfer, rst;

    sequencer sequencer (.clk, .resetn, .code, .dac_bit, .share, .xfer, .rst);

    always #(HALF_CLOCK_NS) clk = ~clk;

    bit sampling = 0;
    int samples = 0;
    int unknowns = 0;

    function automatic void sample(string edge_name);
        logic [3:0] outputs;

        outputs = {dac_bit, share, xfer, rst};
        samples++;
        for (int k = 0; k < 4; k++)
            if ($isunknown(outputs[k])) begin
                unknowns++;
                if (unknowns <= SHOWN_UNKNOWNS)
                    $display("%10.3f ns, %s edge: %s is %b", $realtime, edge_name,
                             k == 3 ? "BIT" : k == 2 ? "SHARE" : k == 1 ? "XFER" : "RST", outputs[k]);
            end
    endfunction

    always @(posedge clk) if (sampling) sample("rising");

    always @(negedge clk) if (sampling) sample("falling");

    // +power_up=S starts the flops without a reset in state S (armed, then the count),
    // held through the first rising edge so that a gate netlist takes it into its flops
    int power_up;

    initial
        if ($value$plusargs("power_up=%d", power_up)) begin
            force sequencer.armed = power_up[4];
            force sequencer.count = power_up[3:0];
            @(posedge clk);
            #1;
            release sequencer.armed;
            release sequencer.count;
        end

    // without +power_up every flop starts unknown; RESETN is low from the start with the clock running
    initial begin
        repeat (2) @(posedge clk);
        #1 sampling = 1;
        repeat (4) @(posedge clk);
        #3 resetn = 1'b1;

        repeat (60) @(posedge clk);
        #7 resetn = 1'b0;
        repeat (5) @(posedge clk);
        #5 resetn = 1'b1;
        repeat (36) @(posedge clk);

        if (samples < 200) begin
            $display("only %0d samples were taken", samples);
            unknowns++;
        end
        $display("sampled %0d edges", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
