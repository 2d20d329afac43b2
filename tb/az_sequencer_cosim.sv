`timescale 1ns / 1ns

// routed az_sequencer for d_cosim in ngspice, with its ports in one input and one output vector
module az_sequencer_cosim (
    input  logic [3:0] inputs,   // clk, rst_n, hold, clip
    output logic [3:0] outputs   // preset, en, ready, arm
);

    az_sequencer sequencer (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .hold(inputs[1]),
        .clip(inputs[0]),
        .preset(outputs[3]),
        .en(outputs[2]),
        .ready(outputs[1]),
        .arm(outputs[0])
    );

endmodule
