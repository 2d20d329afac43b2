`timescale 1ns / 1ps

module az_sequencer_reset_tb;

    localparam int EDGES = 70;
    localparam real HALF = 10000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic hold = 1'bx;
    logic clip = 1'bx;
    logic preset, en, ready, arm;
    logic running = 1'b0;
    logic sampling = 1'b0;
    logic [3:0] unknown = 4'b0000;
    integer samples = 0;
    integer outputs = 0;

    az_sequencer dut (
        .clk(clk), .rst_n(rst_n), .hold(hold), .clip(clip),
        .preset(preset), .en(en), .ready(ready), .arm(arm)
    );

    task automatic sample(input string when);
        if (!sampling)
            return;
        samples = samples + 1;
        if ((^preset) === 1'bx) begin
            if (!unknown[0]) $display("unknown preset %0s at %0.3f us", when, $realtime / 1000.0);
            unknown[0] = 1'b1;
        end
        if ((^en) === 1'bx) begin
            if (!unknown[1]) $display("unknown en %0s at %0.3f us", when, $realtime / 1000.0);
            unknown[1] = 1'b1;
        end
        if ((^ready) === 1'bx) begin
            if (!unknown[2]) $display("unknown ready %0s at %0.3f us", when, $realtime / 1000.0);
            unknown[2] = 1'b1;
        end
        if ((^arm) === 1'bx) begin
            if (!unknown[3]) $display("unknown arm %0s at %0.3f us", when, $realtime / 1000.0);
            unknown[3] = 1'b1;
        end
    endtask

    always begin
        wait (running);
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    always @(posedge clk) begin
        #(HALF / 2);
        sample("in phase A");
    end

    always @(negedge clk) begin
        #(HALF / 2);
        sample("in phase B");
    end

    always @(preset or en or ready or arm) begin
        #1;
        sample("after a change");
    end

    // The clock is stopped and hold and clip are unknown while rst_n is low, so only the asynchronous
    // reset can set the outputs.
    initial begin
        #1 rst_n = 1'b0;
        #999;
        sampling = 1'b1;
        sample("in reset with the clock stopped");
        running = 1'b1;
        #(4.1 * HALF) sample("in reset with the clock running");
        hold = 1'b0;
        clip = 1'b0;
        #(0.6 * HALF) rst_n = 1'b1;

        // reset again between edges after the outputs have moved
        repeat (EDGES / 2) @(posedge clk);
        #(0.3 * HALF) rst_n = 1'b0;
        hold = 1'bx;
        clip = 1'bx;
        #(0.2 * HALF) sample("in a second reset");
        #(0.2 * HALF) hold = 1'b0;
        clip = 1'b0;
        #(0.1 * HALF) rst_n = 1'b1;
        repeat (EDGES / 2) @(posedge clk);
        #(HALF);

        $display("%0d samples, last one at %0.3f us", samples, $realtime / 1000.0);
        if (samples < 2 * EDGES)
            $display("too few samples");
        else begin
            outputs = unknown[0] + unknown[1] + unknown[2] + unknown[3];
            $display("unknown_outputs = %0d", outputs);
        end
        $finish;
    end

endmodule
