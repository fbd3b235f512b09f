`timescale 1ns / 1ps

// d_cosim maps the first node of each vector to the most significant bit
module medhold_seq_cosim (
    input  wire [20:0] inputs,
    output wire [2:0]  outputs
);

    medhold_seq sequencer (
        .clk   (inputs[20]),
        .rst_n (inputs[19]),
        .pk    (inputs[18]),
        .stop  (inputs[17]),
        .test  (inputs[16]),
        .count (inputs[15:0]),
        .gate  (outputs[2]),
        .reset (outputs[1]),
        .hold  (outputs[0])
    );

endmodule
