`timescale 1ns / 1ps

// routed az_sequencer for d_cosim in ngspice, with its ports in one input and one output vector
module az_sequencer_cosim (
    input  logic [2:0] inputs,   // clk, rst_n, hold
    output logic [2:0] outputs   // preset, en, ready
);

    az_sequencer sequencer (
        .clk(inputs[2]),
        .rst_n(inputs[1]),
        .hold(inputs[0]),
        .preset(outputs[2]),
        .en(outputs[1]),
        .ready(outputs[0])
    );

endmodule
