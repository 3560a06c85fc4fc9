`timescale 1ns / 1ps

module trim_fsm_tb;

    localparam int         HALF_PERIOD = 10_000;
    localparam int         DONE_EDGE   = 9;
    localparam int         FIRST_DECISION_EDGE = 4;
    localparam int         DECISIONS   = 6;
    localparam logic [5:0] RESET_CODE  = 6'b100000;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] code;
    logic       latch_clk;
    logic       hold;
    logic       done;

    real edge_offsets[16] = '{-1000.0, -1.0, -1.0e-3, 1.0e-3, 0.999, 1.0, 30.999, 31.0,
                              31.001, 31.999, 32.0, 32.001, 62.999, 63.0, 63.001, 1000.0};

    real offset = 0.0;
    int  passed = 0;
    int  failed = 0;
    int  unknown_outputs = 0;
    int  latch_pulses = 0;
    int  searches = 0;

    trim_fsm dut (.*);

    always #HALF_PERIOD if (clock_on) clk = ~clk;

    // Comparator and SR latch
    // The offset is in DAC steps, and cmp high means the trial code is too high.
    always @(posedge latch_clk) begin
        latch_pulses++;
        check(clk === 1'b0, "latch clock rose while clk was high");
        cmp <= #2 (real'(code) - offset > 0.0);
    end

    always @(negedge latch_clk)
        check(clk === 1'b1 || rst_n === 1'b0, "latch clock fell while clk was low");

    // Checks
    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f us, offset %0.3f: %s", $realtime / 1000.0, offset, what);
        end
    endtask

    task automatic check_reset_values(input string when);
        int unknown;

        unknown = $countbits({code, latch_clk, hold, done}, 1'bx, 1'bz);
        unknown_outputs += unknown;
        check(unknown == 0, $sformatf("%0d output bits unknown %s", unknown, when));
        check(code === RESET_CODE && latch_clk === 1'b0 && hold === 1'b1 && done === 1'b0,
              $sformatf("outputs %b %b %b %b are not the reset values %s",
                        code, latch_clk, hold, done, when));
    endtask

    // Reference search
    function automatic logic [5:0] final_code(input real offset_steps);
        if (offset_steps < 0.0)
            return 6'd0;
        if (offset_steps >= 63.0)
            return 6'd63;
        return 6'(int'($floor(offset_steps)));
    endfunction

    function automatic logic [5:0] code_after(input real offset_steps, input int decisions);
        logic [5:0] trial;

        trial = RESET_CODE;
        for (int position = 5; position > 5 - decisions; position--) begin
            if (real'(trial) - offset_steps > 0.0)
                trial[position] = 1'b0;
            if (position > 0)
                trial[position - 1] = 1'b1;
        end
        return trial;
    endfunction

    // One search from reset
    // rst_n is released release_delay ns after a rising edge of clk.
    task automatic search(input real offset_steps, input int release_delay);
        logic [5:0] expected_code;
        int         decisions;

        offset = offset_steps;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(release_delay);
        check_reset_values("before release");

        latch_pulses = 0;
        rst_n = 1'b1;
        for (int clock_edge = 1; clock_edge <= DONE_EDGE + 3; clock_edge++) begin
            @(posedge clk);
            #1;
            decisions = clock_edge - FIRST_DECISION_EDGE + 1;
            decisions = decisions < 0 ? 0 : decisions > DECISIONS ? DECISIONS : decisions;
            check(done === (clock_edge >= DONE_EDGE),
                  $sformatf("done is %b after edge %0d", done, clock_edge));
            check(hold === ~done, $sformatf("hold is %b with done %b", hold, done));
            check(code === code_after(offset_steps, decisions),
                  $sformatf("code %0d after edge %0d, expected %0d", code, clock_edge,
                            code_after(offset_steps, decisions)));
        end

        expected_code = final_code(offset_steps);
        check(latch_pulses == DECISIONS, $sformatf("%0d latch pulses", latch_pulses));
        check(code === expected_code, $sformatf("search ended on %0d, expected %0d",
                                                code, expected_code));
        searches++;
    endtask

    // Reset in the middle of a search
    // Asserted assert_delay ns after the given rising edge, then checked at once
    // and again after two clocks, then a full search must still come out right.
    task automatic interrupted_search(input int stop_edge, input int assert_delay,
                                      input real next_offset);
        offset = 40.5;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(HALF_PERIOD / 3);
        rst_n = 1'b1;
        repeat (stop_edge) @(posedge clk);
        #(assert_delay);

        rst_n = 1'b0;
        #1;
        check_reset_values($sformatf("just after reset at edge %0d + %0d ns",
                                     stop_edge, assert_delay));
        repeat (2) @(posedge clk);
        #1;
        check_reset_values($sformatf("two clocks into reset from edge %0d", stop_edge));

        search(next_offset, 7_000);
    endtask

    initial begin
        int release_delay;

        // Power-up reset with the clock stopped
        #1_000;
        rst_n = 1'b0;
        #1;
        check_reset_values("at power-up with no clock");
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check_reset_values("at power-up after two clocks");

        // Offsets across and beyond the range
        for (int step = -24; step <= 272; step++) begin
            release_delay = 1_000 + (step + 24) % 9 * 2_000;
            search(step * 0.25, release_delay);
        end

        // Both ends and each side of a threshold
        foreach (edge_offsets[index])
            search(edge_offsets[index], 3_000);

        // Reset tests
        for (int stop_edge = 0; stop_edge <= DONE_EDGE + 2; stop_edge++) begin
            interrupted_search(stop_edge, 4_000, 9.5 + stop_edge * 4.0);
            interrupted_search(stop_edge, 15_000, 58.5 - stop_edge * 4.0);
        end

        $display("searches = %0d", searches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);

        // vvp prints nothing after $finish_and_return, so the summary stays the last line.
`ifdef __ICARUS__
        $finish_and_return(failed == 0 ? 0 : 1);
`else
        if (failed != 0)
            $fatal(1);
        $finish;
`endif
    end

endmodule
