// Calibration logic testbench

`timescale 1ns / 1ps

module sar_cal_tb;

    localparam real CLOCK_NS     = 1000.0;
    localparam real LSB_MV       = 3.9;
    localparam real RESPONSE_NS  = 400.0;
    localparam real OFFSET_MIN   = -75.0;
    localparam real OFFSET_MAX   = 75.0;
    localparam real OFFSET_STEP  = 0.37;
    localparam int  STRETCH      = 32;
    localparam int  SETTLE       = 32;
    localparam int  SEARCH_START = STRETCH + SETTLE;
    localparam int  CAL_CYCLES   = SEARCH_START + 18;
    localparam real GLITCH_NS    = 5.0;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic       hit = 1'bx;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       fe_rst;

    int  passed = 0;
    int  failed = 0;
    int  unknown_outputs = 0;
    real offset_mv = 0.0;
    bit  model_on = 1'b0;
    real glitch_offsets[3] = '{-20.0, 3.3, 41.0};

    sar_cal dut (
        .clk   (clk),
        .rstn  (rstn),
        .hit   (hit),
        .trim  (trim),
        .cal   (cal),
        .done  (done),
        .fe_rst(fe_rst)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Threshold of the modelled comparator, IN minus the reference
    function automatic real threshold_mv(input int code, input logic cal_on);
        threshold_mv = offset_mv + (code - 16) * LSB_MV - (cal_on ? LSB_MV / 2.0 : 0.0);
    endfunction

    // Answer within one cycle, with the input held on the baseline
    always @(trim or cal or model_on) begin
        if (model_on)
            hit <= #(RESPONSE_NS) (threshold_mv(int'(trim), cal) < 0.0);
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s (offset %0.2f mV, trim %0d, cal %b, done %b, fe_rst %b)",
                     $time, what, offset_mv, trim, cal, done, fe_rst);
        end
    endtask

    // Code that an ideal search with the half unit reaches
    function automatic int expected_code();
        int code;
        expected_code = 0;
        for (code = 0; code < 32; code++)
            if (threshold_mv(code, 1'b1) < 0.0) expected_code = code;
    endfunction

    // Follow the outputs edge by edge from a reset release to the end of the search
    task automatic follow_search();
        int   edge_count;
        int   want;
        logic [4:0] final_trim;

        for (edge_count = 1; edge_count <= CAL_CYCLES + 2; edge_count++) begin
            @(posedge clk);
            #1;
            check(fe_rst === (edge_count < STRETCH), $sformatf("fe_rst after edge %0d", edge_count));
            check(cal === (edge_count >= SEARCH_START + 1 && edge_count <= SEARCH_START + 16), $sformatf("cal after edge %0d", edge_count));
            check(done === (edge_count >= CAL_CYCLES), $sformatf("done after edge %0d", edge_count));
        end

        final_trim = trim;
        want = expected_code();
        check(int'(final_trim) == want, $sformatf("final code %0d, expected %0d", final_trim, want));
        if (want > 0 && want < 31)
            check(threshold_mv(int'(final_trim), 1'b0) >= -LSB_MV / 2.0 - 1e-6 &&
                  threshold_mv(int'(final_trim), 1'b0) <= LSB_MV / 2.0 + 1e-6,
                  "residual threshold within half an LSB");

        // Hold the result while idle
        repeat (5) @(posedge clk);
        #1;
        check(trim === final_trim && done === 1'b1 && cal === 1'b0 && fe_rst === 1'b0, "result held while idle");
    endtask

    task automatic run_search(input real offset);
        offset_mv = offset;
        rstn = 1'b0;
        model_on = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(fe_rst === 1'b1, "fe_rst high in reset");

        // Release reset away from the clock edge
        #(CLOCK_NS * 0.3) rstn = 1'b1;
        follow_search();
    endtask

    // Pulse RSTN for a few nanoseconds between clock edges after a search, then search again
    task automatic run_glitch(input real offset);
        run_search(offset);
        @(posedge clk);
        #(CLOCK_NS * 0.4) rstn = 1'b0;
        #1;
        check(fe_rst === 1'b1 && done === 1'b0 && cal === 1'b0 && trim === 5'd16, "glitch resets at once");
        #(GLITCH_NS - 1.0) rstn = 1'b1;
        #1;
        check(fe_rst === 1'b1, "fe_rst held after the glitch");
        follow_search();
    endtask

    task automatic count_unknown(input string when);
        int count = 0;
        if ($isunknown(trim)) count++;
        if ($isunknown(cal)) count++;
        if ($isunknown(done)) count++;
        if ($isunknown(fe_rst)) count++;
        unknown_outputs += count;
        check(count == 0, $sformatf("outputs known %s", when));
    endtask

    initial begin
        real offset;
        int  searches;

        // Reset test with hit unknown
        $display("reset test");
        repeat (3) @(posedge clk);
        #1;
        count_unknown("in reset");
        check(trim === 5'd16 && cal === 1'b0 && done === 1'b0 && fe_rst === 1'b1, "reset values");

        // Assert reset in the middle of a search
        model_on = 1'b1;
        offset_mv = 10.0;
        #(CLOCK_NS * 0.3) rstn = 1'b1;
        repeat (SEARCH_START + 7) @(posedge clk);
        #(CLOCK_NS * 0.2) rstn = 1'b0;
        #1;
        count_unknown("after reset mid-search");
        check(trim === 5'd16 && cal === 1'b0 && done === 1'b0 && fe_rst === 1'b1, "reset values mid-search");
        $display("x outputs after reset: %0d", unknown_outputs);

        // Pulse RSTN for 5 ns after a search
        $display("reset glitch of %0.0f ns", GLITCH_NS);
        foreach (glitch_offsets[index])
            run_glitch(glitch_offsets[index]);

        // Sweep the offset over the trim range and past both ends
        searches = 0;
        $display("search sweep from %0.1f to %0.1f mV", OFFSET_MIN, OFFSET_MAX);
        for (offset = OFFSET_MIN; offset <= OFFSET_MAX; offset += OFFSET_STEP) begin
            run_search(offset);
            searches++;
            if (searches % 100 == 0)
                $display("  %0d searches, %0d failed checks", searches, failed);
        end
        $display("  %0d searches done", searches);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
