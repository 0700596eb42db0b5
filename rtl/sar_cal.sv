// Comparator offset calibration

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rstn,
    input  logic       hit,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done
);

    // Wait for the front end to leave reset, then count the search steps
    // The CSA leaves its reset clamp with a decay of several microseconds, so the shaper
    // baseline still drifts after the release. After 32 cycles it moved by up to 1.4 mV
    // (0.1 fC) between the search and the end of calibration at ss_cold, so the search
    // waits 64 cycles.
    localparam logic [6:0] SETTLE_CYCLES = 7'd64;
    localparam logic [4:0] STEP_LAST_BIT = 5'd15;
    localparam logic [4:0] STEP_CAL_OFF  = 5'd16;
    localparam logic [4:0] STEP_DONE     = 5'd17;

    logic       hit_meta;
    logic       hit_sync;
    logic [6:0] settle;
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

    // Search from the MSB down
    // Every bit takes three edges: the trial is set on the first, hit is sampled on
    // the second and reaches hit_sync on the third, so it is used on the next first
    // edge. The reset code 16 is already the MSB trial. A hit means the threshold
    // still sits below the baseline, so the trial bit is kept.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            settle    <= '0;
            step      <= '0;
            bit_index <= 3'd4;
            phase     <= '0;
            trim      <= 5'd16;
            cal       <= 1'b0;
            done      <= 1'b0;
        end else if (settle != SETTLE_CYCLES) begin
            settle <= settle + 7'd1;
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
