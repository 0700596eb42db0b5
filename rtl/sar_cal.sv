// Comparator offset calibration

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rstn,
    input  logic       hit,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done,
    output logic       fe_rst
);

    // Hold the front end in reset, then let it settle before the search
    // The compensator acquires the leakage while the CSA is clamped, so the clamp is held
    // 32 cycles past the RSTN release. The CSA then leaves its clamp with a decay of several
    // microseconds, so the search waits another 32 cycles for the shaper baseline.
    localparam logic [6:0] STRETCH_CYCLES = 7'd32;
    localparam logic [6:0] SETTLE_CYCLES  = 7'd32;
    localparam logic [6:0] SEARCH_START   = STRETCH_CYCLES + SETTLE_CYCLES;
    localparam logic [4:0] STEP_LAST_BIT = 5'd15;
    localparam logic [4:0] STEP_CAL_OFF  = 5'd16;
    localparam logic [4:0] STEP_DONE     = 5'd17;

    logic       hit_meta;
    logic       hit_sync;
    logic [6:0] elapsed;
    logic [4:0] step;
    logic [2:0] bit_index;
    logic [1:0] phase;

    // Synchronise the comparator output
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            hit_meta <= 1'b0;
            hit_sync <= 1'b0;
        end else begin
            hit_meta <= hit;
            hit_sync <= hit_meta;
        end
    end

    // Stretch the front end's reset
    // A RSTN pulse of a few nanoseconds between clock edges sets fe_rst at once.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            fe_rst <= 1'b1;
        else if (elapsed == STRETCH_CYCLES - 7'd1)
            fe_rst <= 1'b0;
    end

    // Search from the MSB down
    // Every bit takes three edges: the trial is set on the first, hit is sampled on
    // the second and reaches hit_sync on the third, so it is used on the next first
    // edge. The reset code 16 is already the MSB trial. A hit means the threshold
    // still sits below the baseline, so the trial bit is kept.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            elapsed   <= '0;
            step      <= '0;
            bit_index <= 3'd4;
            phase     <= '0;
            trim      <= 5'd16;
            cal       <= 1'b0;
            done      <= 1'b0;
        end else if (elapsed != SEARCH_START) begin
            elapsed <= elapsed + 7'd1;
        end else if (!done) begin
            step <= step + 5'd1;

            if (step == '0) begin
                cal <= 1'b1;
            end else if (step <= STEP_LAST_BIT) begin
                if (phase == 2'd2) begin
                    phase <= '0;
                    trim[bit_index] <= hit_sync;
                    if (bit_index != 3'd0) begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end else begin
                    phase <= phase + 2'd1;
                end
            end else if (step == STEP_CAL_OFF) begin
                cal <= 1'b0;
            end else if (step == STEP_DONE) begin
                done <= 1'b1;
            end
        end
    end

endmodule
