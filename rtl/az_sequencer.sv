`timescale 1ns / 1ps

module az_sequencer #(
    parameter int PRESET_CYCLES = 3,
    parameter int NULLING_CYCLES = 50
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,
    output logic preset,
    output logic en,
    output logic ready
);

    localparam int PRESET_WIDTH = $clog2(PRESET_CYCLES + 1);
    localparam int COUNT_WIDTH = $clog2(NULLING_CYCLES + 1);

    logic reset_meta_n;
    logic reset_n;
    logic hold_meta;
    logic hold_sync;
    logic [PRESET_WIDTH-1:0] preset_count;
    logic [COUNT_WIDTH-1:0] cycle_count;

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

endmodule
