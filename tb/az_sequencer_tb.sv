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
    parameter real READY_RISE_NS = -1.0,
    parameter int READY_RISES = 1,
    parameter real OVERDRIVE = 30e-3,
    parameter real OVERDRIVE_FROM = -1.0,
    parameter real OVERDRIVE_UNTIL = -1.0,
    parameter real OVERDRIVE_GAP = 0.0,
    parameter int FROZEN_PHASES = 0,
    parameter int UNWOUND_PHASES = 0,
    parameter real STEP = 0.0,
    parameter real STEP_AT = -1.0,
    parameter real WIND = 0.0,
    parameter int ARM_RISES = 1,
    parameter int TIMEOUTS = 0,
    parameter bit HOLD_KEPT = 1'b0,
    parameter real RECOVERED_BY = -1.0,
    parameter int ARM_EDGE = -1,
    parameter real INJECTED = 10e-3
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
    localparam int CLEAR_SAMPLES = 2;
    localparam int TIMEOUT_SAMPLES = 64;
    localparam int CLIP_LATENCY = 2;
    localparam real RECOVERY_LIMIT = 10e-6;

    logic rst_n;
    logic hold = 1'b0;
    logic preset, en, ready, arm;
    logic clip;
    real injection = INJECTED;
    real signal = 0.0;
    real offset;

    az_sequencer dut (
        .clk(clk), .rst_n(rst_n), .hold(hold), .clip(clip),
        .preset(preset), .en(en), .ready(ready), .arm(arm)
    );

    az_opamp_model model (
        .clk(clk), .en(en), .preset(preset),
        .injection(injection), .signal(signal), .arm(arm),
        .offset(offset), .clip(clip)
    );

    integer edge_count = 0;
    integer clock_edges = 0;
    integer nulling = 0;
    integer releases = 0;
    integer preset_falls = 0;
    integer en_rises = 0;
    integer ready_rises = 0;
    integer arm_rises = 0;
    integer timeouts = 0;
    integer frozen_phases = 0;
    integer unwound_phases = 0;
    integer hold_at [0:1023];
    logic clip_at [0:1023];
    logic period_en = 1'b0;
    logic sample_en, sample_preset, sample_ready, sample_arm;
    logic started = 1'b0;
    real last_rise = -1.0e9;
    real last_reset = 0.0;
    real offset_before = 0.0;
    real ready_time = 0.0;
    real offset_start = 0.0;
    real hold_start = 0.0;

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
            if (preset !== 1'b1 || en !== 1'b0 || ready !== 1'b0 || arm !== 1'b0)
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

    // overdrive of the bridge signal, beyond either rail of the channel
    initial begin
        if (OVERDRIVE_FROM >= 0.0) begin
            #(OVERDRIVE_FROM);
            signal = OVERDRIVE;
            offset_start = offset;
            hold_start = model.vcm;
            if (OVERDRIVE_GAP > 0.0) begin
                #((OVERDRIVE_UNTIL - OVERDRIVE_FROM - OVERDRIVE_GAP) / 2) signal = 0.0;
                #(OVERDRIVE_GAP) signal = OVERDRIVE;
                #((OVERDRIVE_UNTIL - OVERDRIVE_FROM - OVERDRIVE_GAP) / 2);
            end else
                #(OVERDRIVE_UNTIL - OVERDRIVE_FROM);
            signal = 0.0;
            if (HOLD_KEPT && model.vcm != hold_start)
                fail($sformatf("Cm moved by %0.3f uV through an armed overdrive",
                               (model.vcm - hold_start) * 1e6));
        end
    end

    // A step of the bridge signal that stays. The model does not settle the channel after a step, so the wind
    // that the null amplifier puts on Cm while out slews is added to the model's hold at the step.
    initial begin
        if (STEP_AT >= 0.0) begin
            #(STEP_AT);
            offset_start = offset;
            model.vcm = model.vcm + WIND;
            signal = STEP;
        end
    end

    initial begin
        if (RECOVERED_BY > 0.0) begin
            #(RECOVERED_BY);
            $display("%0s: model offset %0.3f uV at %0.3f us, %0.3f uV before the overdrive or step", NAME,
                     offset * 1e6, $realtime / 1000.0, offset_start * 1e6);
            if (!((offset - offset_start < 0.0 ? offset_start - offset : offset - offset_start) < RECOVERY_LIMIT))
                fail($sformatf("model offset %0.3f uV after the overdrive or step, %0.3f uV before it",
                               offset * 1e6, offset_start * 1e6));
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
            clip_at[edge_count] = clip;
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

    // The sequencer acts at each edge on clip as it was two edges before, and on a high sample while the
    // synchroniser is still in reset.
    function automatic logic clip_sample(int edge_number);
        if (edge_number - CLIP_LATENCY <= 2)
            return 1'b1;
        return clip_at[edge_number - CLIP_LATENCY];
    endfunction

    function automatic logic expected_arm();
        logic armed;
        int lows, highs;
        armed = 1'b0;
        lows = 0;
        highs = 0;
        if (rst_n !== 1'b1)
            return 1'b0;
        for (int n = 3; n <= edge_count; n++) begin
            if (!armed) begin
                lows = clip_sample(n) ? 0 : lows + 1;
                if (lows == CLEAR_SAMPLES) begin
                    armed = 1'b1;
                    lows = 0;
                end
            end else begin
                highs = clip_sample(n) ? highs + 1 : 0;
                if (highs == TIMEOUT_SAMPLES) begin
                    armed = 1'b0;
                    highs = 0;
                end
            end
        end
        return armed;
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
        if (arm !== expected_arm())
            fail($sformatf("arm is %b in phase %0s after edge %0d, expected %b",
                           arm, phase, edge_count, expected_arm()));
    endtask

    // middle of phase A
    always @(posedge clk) begin
        #(QUARTER);
        compare("A");
        sample_en = en;
        sample_preset = preset;
        sample_ready = ready;
        sample_arm = arm;
        started = 1'b1;
    end

    // middle of phase B, where every output must still hold its phase A level
    always @(negedge clk) begin
        #(QUARTER);
        if (started) begin
            compare("B");
            if (last_reset < last_rise
                && (en !== sample_en || preset !== sample_preset || ready !== sample_ready || arm !== sample_arm))
                fail("an output moved inside the clock period");
            period_en = en === 1'b1 && sample_en === 1'b1;
            if (en === 1'b1 && model.frozen === 1'b1) begin
                if (model.unwind === 1'b1)
                    unwound_phases = unwound_phases + 1;
                else
                    frozen_phases = frozen_phases + 1;
            end
        end
    end

    // outputs move only just after a rising clk edge, or at reset
    always @(preset or en or ready or arm) begin
        if ($realtime > 2.0 && $realtime - last_reset > EDGE_WINDOW && rst_n === 1'b1) begin
            if (clk !== 1'b1 || $realtime - last_rise > EDGE_WINDOW)
                fail($sformatf("preset %b en %b ready %b arm %b moved %0.3f us after the last rising edge",
                               preset, en, ready, arm, ($realtime - last_rise) / 1000.0));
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
        $display("%0s: ready at %0.3f us, model offset %0.3f uV from %0.3f uV before nulling", NAME,
                 ready_time / 1000.0, offset * 1e6, offset_before * 1e6);
        if (!((offset < 0.0 ? -offset : offset) < OFFSET_LIMIT))
            fail($sformatf("model offset %0.3f uV at ready, limit 100 uV", offset * 1e6));
        if (!((offset_before < 0.0 ? -offset_before : offset_before) > 0.5 * INJECTED))
            fail($sformatf("model offset %0.3f uV before nulling, below half the injected offset",
                           offset_before * 1e6));
    end

    // arm rises only on two successive clip-low samples, and falls without a reset only on 64 high ones
    always @(posedge arm) begin
        if (rst_n === 1'b1) begin
            arm_rises = arm_rises + 1;
            if (ARM_EDGE > 0 && arm_rises == 1 && edge_count != ARM_EDGE)
                fail($sformatf("arm rose first at edge %0d after release, expected %0d", edge_count, ARM_EDGE));
            for (int k = 0; k < CLEAR_SAMPLES; k++)
                if (clip_sample(edge_count - k) !== 1'b0)
                    fail($sformatf("arm rose at edge %0d without %0d clip-low samples", edge_count,
                                   CLEAR_SAMPLES));
        end
    end

    always @(negedge arm) begin
        if (rst_n === 1'b1) begin
            timeouts = timeouts + 1;
            $display("%0s: arm fell at %0.3f us, edge %0d", NAME, $realtime / 1000.0, edge_count);
            for (int k = 0; k < TIMEOUT_SAMPLES; k++)
                if (clip_sample(edge_count - k) !== 1'b1)
                    fail($sformatf("arm fell at edge %0d without %0d clip-high samples", edge_count,
                                   TIMEOUT_SAMPLES));
        end
    end

    // end of the run: every event that the checks above wait for has happened
    always @(posedge clk) begin
        if (clock_edges == END_EDGE && !done) begin
            if (preset_falls != releases)
                fail($sformatf("preset fell %0d times after %0d releases", preset_falls, releases));
            if (en_rises == 0)
                fail("en never rose");
            if (ready_rises != READY_RISES)
                fail($sformatf("ready rose %0d times, expected %0d", ready_rises, READY_RISES));
            if (ARM_RISES >= 0 && arm_rises != ARM_RISES)
                fail($sformatf("arm rose %0d times, expected %0d", arm_rises, ARM_RISES));
            if (timeouts != TIMEOUTS)
                fail($sformatf("arm timed out %0d times, expected %0d", timeouts, TIMEOUTS));
            if (frozen_phases != FROZEN_PHASES)
                fail($sformatf("%0d phases B frozen in the model, expected %0d", frozen_phases, FROZEN_PHASES));
            if (unwound_phases != UNWOUND_PHASES)
                fail($sformatf("%0d phases B unwinding in the model, expected %0d", unwound_phases,
                               UNWOUND_PHASES));
            $display("%0s: %0d arm rises, %0d timeouts, %0d phases B frozen, %0d unwinding", NAME, arm_rises,
                     timeouts, frozen_phases, unwound_phases);
            done = 1'b1;
        end
    end

endmodule

module az_sequencer_tb;

    localparam int EDGES = 76;
    localparam int LONG_EDGES = 152;
    localparam int RUNS = 14;

    logic clk = 1'b0;
    integer failures = 0;
    integer counts [RUNS];
    logic [RUNS-1:0] done;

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
    ) plain (.clk(clk), .failures(counts[0]), .done(done[0]));

    // a hold during nulling, then the reset asserted again between clock edges
    sequencer_run #(
        .NAME("held"), .END_EDGE(EDGES), .ARM_RISES(2),
        .HOLD_FROM_1(403700.0), .HOLD_UNTIL_1(521300.0),
        .RESET_AT(1241700.0), .RELEASE_AGAIN_AT(1263300.0)
    ) held (.clk(clk), .failures(counts[1]), .done(done[1]));

    // hold already high when preset falls, a pulse between edges and one across an edge
    sequencer_run #(
        .NAME("start"), .END_EDGE(EDGES), .FIRST_EN_EDGE(10),
        .HOLD_FROM_1(50500.0), .HOLD_UNTIL_1(141300.0),
        .HOLD_FROM_2(700500.0), .HOLD_UNTIL_2(702500.0),
        .HOLD_FROM_3(905500.0), .HOLD_UNTIL_3(912500.0)
    ) start (.clk(clk), .failures(counts[2]), .done(done[2]));

    // power-up into an overdrive that lasts until the middle of the 16th period: arm stays low and the loops
    // null through it
    sequencer_run #(
        .NAME("overdriven_start"), .END_EDGE(EDGES),
        .OVERDRIVE_FROM(0.5), .OVERDRIVE_UNTIL(314300.0)
    ) overdriven_start (.clk(clk), .failures(counts[3]), .done(done[3]));

    // five clipped periods after ready, each phase B frozen
    sequencer_run #(
        .NAME("overdrive"), .END_EDGE(EDGES),
        .OVERDRIVE_FROM(1194300.0), .OVERDRIVE_UNTIL(1294300.0),
        .FROZEN_PHASES(5), .HOLD_KEPT(1'b1), .RECOVERED_BY(1331000.0)
    ) overdrive (.clk(clk), .failures(counts[4]), .done(done[4]));

    // five periods at the low rail, from the first phase A after a hold
    sequencer_run #(
        .NAME("after_hold"), .END_EDGE(EDGES),
        .HOLD_FROM_1(1194300.0), .HOLD_UNTIL_1(1254300.0),
        .OVERDRIVE(-30e-3), .OVERDRIVE_FROM(1314300.0), .OVERDRIVE_UNTIL(1414300.0),
        .FROZEN_PHASES(5), .HOLD_KEPT(1'b1), .RECOVERED_BY(1451000.0)
    ) after_hold (.clk(clk), .failures(counts[5]), .done(done[5]));

    // an overdrive while hold is high, which moves none of preset, en and ready
    sequencer_run #(
        .NAME("clip_in_hold"), .END_EDGE(EDGES),
        .HOLD_FROM_1(1194300.0), .HOLD_UNTIL_1(1314300.0),
        .OVERDRIVE_FROM(1254300.0), .OVERDRIVE_UNTIL(1294300.0),
        .HOLD_KEPT(1'b1), .RECOVERED_BY(1391000.0)
    ) clip_in_hold (.clk(clk), .failures(counts[6]), .done(done[6]));

    // 70 clipped periods: arm times out after 64 clipped samples, and arms again after the overdrive
    sequencer_run #(
        .NAME("timeout"), .END_EDGE(LONG_EDGES),
        .OVERDRIVE_FROM(1194300.0), .OVERDRIVE_UNTIL(2594300.0),
        .FROZEN_PHASES(66), .ARM_RISES(2), .TIMEOUTS(1), .RECOVERED_BY(2991000.0)
    ) timeout (.clk(clk), .failures(counts[7]), .done(done[7]));

    // the reset asserted in the third frozen period, and a full start after it
    sequencer_run #(
        .NAME("reset_frozen"), .END_EDGE(LONG_EDGES), .READY_RISES(2), .ARM_RISES(2),
        .OVERDRIVE_FROM(1194300.0), .OVERDRIVE_UNTIL(1314300.0), .FROZEN_PHASES(3),
        .RESET_AT(1246700.0), .RELEASE_AGAIN_AT(1256700.0)
    ) reset_frozen (.clk(clk), .failures(counts[8]), .done(done[8]));

    // 1 mV injected, so out is inside the clip levels from power-up, and arm rises at the first edge at which
    // the sequencer has two clip samples
    sequencer_run #(
        .NAME("small_offset"), .END_EDGE(EDGES), .INJECTED(1e-3), .ARM_EDGE(6)
    ) small_offset (.clk(clk), .failures(counts[9]), .done(done[9]));

    // the same with the output clipped at the third and fourth edges, inside preset
    sequencer_run #(
        .NAME("preset_clip"), .END_EDGE(EDGES), .INJECTED(1e-3), .ARM_EDGE(8),
        .OVERDRIVE(-30e-3), .OVERDRIVE_FROM(30500.0), .OVERDRIVE_UNTIL(70500.0)
    ) preset_clip (.clk(clk), .failures(counts[10]), .done(done[10]));

    // two overdrives of 40 periods with two clear periods between them, neither of which times out
    sequencer_run #(
        .NAME("interrupted"), .END_EDGE(LONG_EDGES),
        .OVERDRIVE_FROM(1194300.0), .OVERDRIVE_UNTIL(2834300.0), .OVERDRIVE_GAP(40000.0),
        .FROZEN_PHASES(80), .RECOVERED_BY(2871000.0)
    ) interrupted (.clk(clk), .failures(counts[11]), .done(done[11]));

    // a step to just inside the upper trip level 3 us into a phase B, which the wind over its settling pushes
    // past the trip level
    sequencer_run #(
        .NAME("wound_step"), .END_EDGE(LONG_EDGES),
        .STEP(8.4e-3), .STEP_AT(1203000.0), .WIND(3e-3),
        .FROZEN_PHASES(1), .UNWOUND_PHASES(8), .RECOVERED_BY(1451000.0)
    ) wound_step (.clk(clk), .failures(counts[12]), .done(done[12]));

    // the same at the lower rail
    sequencer_run #(
        .NAME("wound_step_low"), .END_EDGE(LONG_EDGES),
        .STEP(-8.73e-3), .STEP_AT(1203000.0), .WIND(-3e-3),
        .FROZEN_PHASES(1), .UNWOUND_PHASES(7), .RECOVERED_BY(1451000.0)
    ) wound_step_low (.clk(clk), .failures(counts[13]), .done(done[13]));

    initial begin
        repeat (LONG_EDGES + 1) @(posedge clk);
        failures = 0;
        for (int i = 0; i < RUNS; i++)
            failures = failures + counts[i];
        if (done !== {RUNS{1'b1}}) begin
            $display("FAIL a run did not reach its last edge");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
