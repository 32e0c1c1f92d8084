`timescale 1ns / 1ps

// d_cosim hands the instance's first pin to the vector's leftmost bit,
// so the vectors run upwards and the code is reassembled bit by bit
module sequencer_cosim (
    input  logic [0:11] pins_in,
    output logic [0:3]  pins_out
);

    sequencer sequencer (
        .clk     (pins_in[0]),
        .resetn  (pins_in[1]),
        .code    ({pins_in[11], pins_in[10], pins_in[9], pins_in[8], pins_in[7],
                   pins_in[6], pins_in[5], pins_in[4], pins_in[3], pins_in[2]}),
        .dac_bit (pins_out[0]),
        .share   (pins_out[1]),
        .xfer    (pins_out[2]),
        .rst     (pins_out[3])
    );

endmodule
