`timescale 1ns / 1ps

module sequencer_run #(
    parameter NAME = "plain",
    parameter real RELEASE_AT = 5000.0,
    parameter real HOLD_FROM_1 = -1.0,
    parameter real HOLD_UNTIL_1 = -1.0,
    parameter real HOLD_FROM_2 = -1.0,
    parameter real HOLD_UNTIL_2 = -1.0,
    parameter real HOLD_FROM_3 = -1.0,
    parameter real HOLD_UNTIL_3 = -1.0,
    parameter real RESET_AT = -1.0,
    parameter real RELEASE_AGAIN_AT = -1.0,
    parameter int FIRST_EN_EDGE = 6,
    parameter int END_EDGE = 60,
    parameter real PRESET_FALL_NS = -1.0,
    parameter real EN_RISE_NS = -1.0,
    parameter real READY_RISE_NS = -1.0
) (
    input logic clk,
    output integer failures,
    output logic done
);

    localparam int PRESET_EDGE = 5;
    localparam int HOLD_LATENCY = 3;
    localparam int NULLING = 50;
    localparam real QUARTER = 5000.0;
    localparam real EDGE_WINDOW = 50.0;
    localparam real OFFSET_LIMIT = 100e-6;
    localparam real INJECTED = 10e-3;

    logic rst_n;
    logic hold = 1'b0;
    logic preset, en, ready;
    real injection = INJECTED;
    real offset;

    az_sequencer dut (
        .clk(clk), .rst_n(rst_n), .hold(hold),
        .preset(preset), .en(en), .ready(ready)
    );

    az_opamp_model model (
        .clk(clk), .en(en), .preset(preset),
        .injection(injection), .offset(offset)
    );

    integer edge_count = 0;
    integer clock_edges = 0;
    integer nulling = 0;
    integer releases = 0;
    integer preset_falls = 0;
    integer en_rises = 0;
    integer ready_rises = 0;
    integer hold_at [0:1023];
    logic period_en = 1'b0;
    logic sample_en, sample_preset, sample_ready;
    logic started = 1'b0;
    real last_rise = -1.0e9;
    real last_reset = 0.0;
    real offset_before = 0.0;
    real ready_time = 0.0;

    initial failures = 0;
    initial done = 1'b0;

    function automatic logic near(input real time_ns);
        return $realtime >= time_ns && $realtime - time_ns <= EDGE_WINDOW;
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %0s at %0.3f us: %0s", NAME, $realtime / 1000.0, message);
    endtask

    // power-on reset, then the reset asserted again while running
    initial begin
        #1 rst_n = 1'b0;
        #(RELEASE_AT - 1.0) rst_n = 1'b1;
        if (RESET_AT > 0.0) begin
            #(RESET_AT - RELEASE_AT) rst_n = 1'b0;
            #10;
            if (preset !== 1'b1 || en !== 1'b0 || ready !== 1'b0)
                fail("outputs not at their reset levels 10 ns after rst_n fell without a clock edge");
            #(RELEASE_AGAIN_AT - RESET_AT - 10.0) rst_n = 1'b1;
        end
    end

    initial begin
        if (HOLD_FROM_1 >= 0.0) begin
            #(HOLD_FROM_1) hold = 1'b1;
            #(HOLD_UNTIL_1 - HOLD_FROM_1) hold = 1'b0;
        end
        if (HOLD_FROM_2 >= 0.0) begin
            #(HOLD_FROM_2 - HOLD_UNTIL_1) hold = 1'b1;
            #(HOLD_UNTIL_2 - HOLD_FROM_2) hold = 1'b0;
        end
        if (HOLD_FROM_3 >= 0.0) begin
            #(HOLD_FROM_3 - HOLD_UNTIL_2) hold = 1'b1;
            #(HOLD_UNTIL_3 - HOLD_FROM_3) hold = 1'b0;
        end
    end

    always @(negedge rst_n) begin
        last_reset = $realtime;
        edge_count = 0;
        nulling = 0;
        period_en = 1'b0;
    end

    always @(posedge rst_n) releases = releases + 1;

    // edges since release, and the nulling cycles that they complete
    always @(posedge clk) begin
        last_rise = $realtime;
        clock_edges = clock_edges + 1;
        if (rst_n === 1'b1) begin
            edge_count = edge_count + 1;
            hold_at[edge_count] = hold;
            if (period_en)
                nulling = nulling + 1;
        end
        period_en = 1'b0;
    end

    function automatic logic expected_preset();
        return rst_n !== 1'b1 || edge_count < PRESET_EDGE;
    endfunction

    function automatic logic expected_en();
        if (rst_n !== 1'b1 || edge_count <= PRESET_EDGE)
            return 1'b0;
        return hold_at[edge_count - (HOLD_LATENCY - 1)] == 0;
    endfunction

    function automatic logic expected_ready();
        return rst_n === 1'b1 && nulling >= NULLING;
    endfunction

    task automatic compare(input string phase);
        if (preset !== expected_preset())
            fail($sformatf("preset is %b in phase %0s after edge %0d, expected %b",
                           preset, phase, edge_count, expected_preset()));
        if (en !== expected_en())
            fail($sformatf("en is %b in phase %0s after edge %0d, expected %b",
                           en, phase, edge_count, expected_en()));
        if (ready !== expected_ready())
            fail($sformatf("ready is %b in phase %0s after %0d nulling cycles, expected %b",
                           ready, phase, nulling, expected_ready()));
    endtask

    // middle of phase A
    always @(posedge clk) begin
        #(QUARTER);
        compare("A");
        sample_en = en;
        sample_preset = preset;
        sample_ready = ready;
        started = 1'b1;
    end

    // middle of phase B, where every output must still hold its phase A level
    always @(negedge clk) begin
        #(QUARTER);
        if (started) begin
            compare("B");
            if (last_reset < last_rise
                && (en !== sample_en || preset !== sample_preset || ready !== sample_ready))
                fail("an output moved inside the clock period");
            period_en = en === 1'b1 && sample_en === 1'b1;
        end
    end

    // outputs move only just after a rising clk edge, or at reset
    always @(preset or en or ready) begin
        if ($realtime > 2.0 && $realtime - last_reset > EDGE_WINDOW && rst_n === 1'b1) begin
            if (clk !== 1'b1 || $realtime - last_rise > EDGE_WINDOW)
                fail($sformatf("preset %b en %b ready %b moved %0.3f us after the last rising edge",
                               preset, en, ready, ($realtime - last_rise) / 1000.0));
        end
    end

    always @(negedge preset) begin
        if (rst_n === 1'b1) begin
            preset_falls = preset_falls + 1;
            if (edge_count != PRESET_EDGE)
                fail($sformatf("preset fell at edge %0d after release, expected %0d", edge_count,
                               PRESET_EDGE));
            if (PRESET_FALL_NS > 0.0 && preset_falls == 1 && !near(PRESET_FALL_NS))
                fail("preset did not fall at the rising edge of the analog benches");
            offset_before = offset;
        end
    end

    always @(posedge preset) begin
        if (rst_n === 1'b1)
            fail("preset rose again without a reset");
    end

    always @(posedge en) begin
        en_rises = en_rises + 1;
        if (clk !== 1'b1)
            fail("nulling resumed with phase B");
        if (nulling == 0) begin
            if (edge_count != FIRST_EN_EDGE)
                fail($sformatf("en rose first at edge %0d after release, expected %0d", edge_count,
                               FIRST_EN_EDGE));
            if (EN_RISE_NS > 0.0 && en_rises == 1 && !near(EN_RISE_NS))
                fail("en did not rise at the rising edge of the analog benches");
        end
    end

    always @(posedge ready) begin
        ready_time = $realtime;
        ready_rises = ready_rises + 1;
        if (nulling != NULLING)
            fail($sformatf("ready rose after %0d nulling cycles, expected %0d", nulling, NULLING));
        if (READY_RISE_NS > 0.0 && ready_rises == 1 && !near(READY_RISE_NS))
            fail("ready did not rise at the rising edge that ends the 50th cycle of the analog benches");
        // the model gives the mean of the period that ended at this edge 100 ns after it
        #1000;
        if (ready_rises == 1) begin
            $display("%0s: ready at %0.3f us, model offset %0.3f uV from %0.3f uV before nulling", NAME,
                     ready_time / 1000.0, offset * 1e6, offset_before * 1e6);
            if (!((offset < 0.0 ? -offset : offset) < OFFSET_LIMIT))
                fail($sformatf("model offset %0.3f uV at ready, limit 100 uV", offset * 1e6));
            if (!((offset_before < 0.0 ? -offset_before : offset_before) > 0.5 * INJECTED))
                fail($sformatf("model offset %0.3f uV before nulling, below half the injected 10 mV",
                               offset_before * 1e6));
        end
    end

    // end of the run: every event that the checks above wait for has happened
    always @(posedge clk) begin
        if (clock_edges == END_EDGE) begin
            if (preset_falls != releases)
                fail($sformatf("preset fell %0d times after %0d releases", preset_falls, releases));
            if (en_rises == 0)
                fail("en never rose");
            if (ready_rises != 1)
                fail($sformatf("ready rose %0d times, expected once", ready_rises));
            done = 1'b1;
        end
    end

endmodule

module az_sequencer_tb;

    localparam int EDGES = 76;

    logic clk = 1'b0;
    integer failures = 0;
    integer count_plain, count_held, count_start;
    logic done_plain, done_held, done_start;

    // rising edges at 10, 30, 50 ... us
    initial begin
        #10000;
        forever begin
            clk = 1'b1;
            #10000;
            clk = 1'b0;
            #10000;
        end
    end

    sequencer_run #(
        .NAME("plain"), .END_EDGE(EDGES),
        .PRESET_FALL_NS(90000.0), .EN_RISE_NS(110000.0), .READY_RISE_NS(1110000.0)
    ) plain (.clk(clk), .failures(count_plain), .done(done_plain));

    // a hold during nulling, then the reset asserted again between clock edges
    sequencer_run #(
        .NAME("held"), .END_EDGE(EDGES),
        .HOLD_FROM_1(403700.0), .HOLD_UNTIL_1(521300.0),
        .RESET_AT(1241700.0), .RELEASE_AGAIN_AT(1263300.0)
    ) held (.clk(clk), .failures(count_held), .done(done_held));

    // hold already high when preset falls, a pulse between edges and one across an edge
    sequencer_run #(
        .NAME("start"), .END_EDGE(EDGES), .FIRST_EN_EDGE(10),
        .HOLD_FROM_1(50500.0), .HOLD_UNTIL_1(141300.0),
        .HOLD_FROM_2(700500.0), .HOLD_UNTIL_2(702500.0),
        .HOLD_FROM_3(905500.0), .HOLD_UNTIL_3(912500.0)
    ) start (.clk(clk), .failures(count_start), .done(done_start));

    initial begin
        repeat (EDGES + 1) @(posedge clk);
        failures = count_plain + count_held + count_start;
        if (done_plain !== 1'b1 || done_held !== 1'b1 || done_start !== 1'b1) begin
            $display("FAIL a run did not reach its last edge");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
