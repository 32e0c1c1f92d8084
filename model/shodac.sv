`timescale 1ns / 1ps

module shodac_analog (
    input  logic       clk,
    input  logic       dac_bit, share, xfer, rst,
    input  logic [3:0] trim,
    input  logic [4:0] offset,
    output real        vdac,
    output real        vint,
    output real        vout,
    output real        iout
);

    localparam real STEP_NS = 0.25;
    localparam real PI = 3.14159265358979;

    // nominal parameters
    real vref           = 0.8;
    real trim_fit       = 8;
    real vcm            = 0.3;
    real offset_fit     = 16;
    real offset_step    = 0.7e-3;
    real dac_zero       = 0.0;
    real dac_weight [10];
    real int_pole       = 0.2;
    real int_gain       = 0.125;
    real int_offset     = 0.0;
    real hold_offset    = 0.0;
    real vtoi_gain      = 0.2;
    real vtoi_zero      = 0.3;
    real vtoi_crossover = 15e6;
    real vtoi_floor     = 0.0;

    real c1_level;
    real held;
    real decay;
    int  position;

    function automatic real vref_now();
        return vref * (0.88 + 0.016 * trim) / (0.88 + 0.016 * trim_fit);
    endfunction

    function automatic real vcm_now();
        return vcm + (offset - offset_fit) * offset_step;
    endfunction

    // the charge of share k is scaled so that one-hot code 2^k ends at dac_weight_k.
    // a share past the tenth only follows a sequencer fault, and it gets the ideal half
    function automatic real share_gain(int k);
        if (k > 9) return 0.5;
        return dac_weight[k] * 2.0 ** (9 - k);
    endfunction

    // dac_zero enters as an equal charge at every share, like the injection of the share switch
    function automatic real zero_gain();
        return dac_zero * 512.0 / 1023.0;
    endfunction

    function automatic real iout_target(real level);
        real linear;
        linear = vtoi_gain * (level - vtoi_zero);
        return linear > vtoi_floor ? linear : vtoi_floor;
    endfunction

    task automatic load_parameters();
        string names [25] = '{"partial", "vref", "trim_fit", "vcm", "offset_fit", "offset_step", "dac_zero",
                             "dac_weight0", "dac_weight1", "dac_weight2", "dac_weight3", "dac_weight4",
                             "dac_weight5", "dac_weight6", "dac_weight7", "dac_weight8", "dac_weight9",
                             "int_pole", "int_gain", "int_offset", "hold_offset",
                             "vtoi_gain", "vtoi_zero", "vtoi_crossover", "vtoi_floor"};
        string path, line, name, rest;
        int    file, count, number;
        real   value;
        int    index;
        bit    partial;
        bit    seen [25];

        for (int k = 0; k < 10; k++) dac_weight[k] = 2.0 ** k / 1024.0;
        if (!$value$plusargs("parameters=%s", path)) return;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);

        partial = 0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (count != 2) $fatal(1, "%s:%0d: not a name and a number: %s", path, number, name);

            index = -1;
            foreach (names[k])
                if (names[k] == name) index = k;
            if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
            if (seen[index]) $fatal(1, "%s:%0d: %s is given twice", path, number, name);
            seen[index] = 1;

            if (name == "partial")             partial = value != 0.0;
            else if (name == "vref")           vref = value;
            else if (name == "trim_fit")       trim_fit = value;
            else if (name == "vcm")            vcm = value;
            else if (name == "offset_fit")     offset_fit = value;
            else if (name == "offset_step")    offset_step = value;
            else if (name == "dac_zero")       dac_zero = value;
            else if (name == "int_pole")       int_pole = value;
            else if (name == "int_gain")       int_gain = value;
            else if (name == "int_offset")     int_offset = value;
            else if (name == "hold_offset")    hold_offset = value;
            else if (name == "vtoi_gain")      vtoi_gain = value;
            else if (name == "vtoi_zero")      vtoi_zero = value;
            else if (name == "vtoi_crossover") vtoi_crossover = value;
            else if (name == "vtoi_floor")     vtoi_floor = value;
            else                               dac_weight[name[10] - "0"] = value;
        end
        $fclose(file);

        if (!partial)
            for (int k = 1; k < 25; k++)
                if (!seen[k]) $fatal(1, "%s: %s is missing", path, names[k]);
        if (int_pole < 0.0 || int_pole >= 1.0) $fatal(1, "%s: int_pole %g is outside 0 to 1", path, int_pole);
        if (vtoi_crossover <= 0.0) $fatal(1, "%s: vtoi_crossover %g is not positive", path, vtoi_crossover);
    endtask

    // start settled at code 0
    initial begin
        load_parameters();
        decay = $exp(-2.0 * PI * vtoi_crossover * STEP_NS * 1e-9);
        vdac = 0.0;
        position = 0;
        c1_level = 0.0;
        vint = vcm_now() + int_offset;
        held = vint + hold_offset;
        iout = iout_target(held);

        forever begin
            #(STEP_NS);
            iout = iout_target(vout) + (iout - iout_target(vout)) * decay;
        end
    end

    // phi1: C1 charged to VREF for a one, else left grounded
    always @(posedge clk)
        c1_level = dac_bit === 1'b1 ? vref_now() : 0.0;

    // phi2: share, transfer or reset.
    // ten shares leave vdac = vref_now * (dac_zero + sum of dac_weight_k over the bits shifted in)
    always @(negedge clk) begin
        if (share === 1'b1) begin
            vdac = 0.5 * vdac + share_gain(position) * c1_level + zero_gain() * vref_now();
            position++;
        end

        if (xfer === 1'b1)
            vint = vcm_now() + int_pole * (vint - vcm_now()) + (1.0 - int_pole) * (int_gain * vdac + int_offset);

        if (rst === 1'b1) begin
            vdac = 0.0;
            position = 0;
        end
    end

    // output hold, open from phi1 of clock 11 to phi1 of clock 1
    always @(negedge share) held = vint + hold_offset;

    always @(share, vint, held) vout = share === 1'b1 ? vint : held;

endmodule

module shodac_model (
    input  logic       clk, resetn,
    input  logic [9:0] code,
    input  logic [3:0] trim,
    input  logic [4:0] offset,
    output real        iout
);

    logic dac_bit, share, xfer, rst;
    real  vdac, vint, vout;

    sequencer sequencer (.clk, .resetn, .code, .dac_bit, .share, .xfer, .rst);

    shodac_analog analog (.clk, .dac_bit, .share, .xfer, .rst, .trim, .offset, .vdac, .vint, .vout, .iout);

endmodule
