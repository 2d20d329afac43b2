`timescale 1ns / 1ps

module az_sequencer #(
    parameter int PRESET_CYCLES = 3,
    parameter int NULLING_CYCLES = 50,
    parameter int CLEAR_SAMPLES = 2,
    parameter int TIMEOUT_SAMPLES = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,
    input  logic clip,
    output logic preset,
    output logic en,
    output logic ready,
    output logic arm
);

    localparam int PRESET_WIDTH = $clog2(PRESET_CYCLES + 1);
    localparam int COUNT_WIDTH = $clog2(NULLING_CYCLES + 1);
    localparam int CLEAR_WIDTH = $clog2(CLEAR_SAMPLES + 1);
    localparam int TIMEOUT_WIDTH = $clog2(TIMEOUT_SAMPLES);

    logic reset_meta_n;
    logic reset_n;
    logic hold_meta;
    logic hold_sync;
    logic [PRESET_WIDTH-1:0] preset_count;
    logic [COUNT_WIDTH-1:0] cycle_count;
    logic clip_meta;
    logic clip_sync;
    logic [CLEAR_WIDTH-1:0] clear_count;
    logic [TIMEOUT_WIDTH-1:0] clip_count;

    // reset synchroniser: asserted at once, released at the second rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n <= reset_meta_n;
        end
    end

    // hold synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hold_meta <= 1'b0;
            hold_sync <= 1'b0;
        end else begin
            hold_meta <= hold;
            hold_sync <= hold_meta;
        end
    end

    // preset of the hold nodes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            preset_count <= '0;
            preset <= 1'b1;
        end else if (preset) begin
            preset_count <= preset_count + 1'b1;
            if (preset_count == PRESET_WIDTH'(PRESET_CYCLES - 1))
                preset <= 1'b0;
        end
    end

    // nulling phases
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            en <= 1'b0;
        else
            en <= !preset && !hold_sync;
    end

    // A cycle is counted at the rising edge that ends the phase B of a period in which en was high.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle_count <= '0;
            ready <= 1'b0;
        end else if (en && !ready) begin
            cycle_count <= cycle_count + 1'b1;
            if (cycle_count == COUNT_WIDTH'(NULLING_CYCLES - 1))
                ready <= 1'b1;
        end
    end

    // clip synchroniser, reset high so that its reset value never counts as a clip-low sample
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clip_meta <= 1'b1;
            clip_sync <= 1'b1;
        end else begin
            clip_meta <= clip;
            clip_sync <= clip_meta;
        end
    end

    // arming of the freeze, and its timeout after a long clip
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clear_count <= '0;
            clip_count <= '0;
            arm <= 1'b0;
        end else if (!arm) begin
            clip_count <= '0;
            if (clip_sync)
                clear_count <= '0;
            else if (clear_count == CLEAR_WIDTH'(CLEAR_SAMPLES - 1)) begin
                clear_count <= '0;
                arm <= 1'b1;
            end else
                clear_count <= clear_count + 1'b1;
        end else begin
            clear_count <= '0;
            if (!clip_sync)
                clip_count <= '0;
            else if (clip_count == TIMEOUT_WIDTH'(TIMEOUT_SAMPLES - 1)) begin
                clip_count <= '0;
                arm <= 1'b0;
            end else
                clip_count <= clip_count + 1'b1;
        end
    end

endmodule
