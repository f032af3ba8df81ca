`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD = 2000.0;        // ns, 0.5 MHz
    localparam int CYCLES = 59;             // edges from reset release to done
    localparam int CYCLE_LIMIT = 64;
    localparam int FULL_SEARCH = 57;        // edges from a restart to done
    localparam int STROBES = 5;
    localparam int FIRST_STROBE_EDGE = 13;
    localparam int BIT_CYCLES = 11;
    localparam logic [4:0] START_CODE = 5'b10000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd = 1'b0;
    logic       cmp = 1'bx;                 // the comparator's latch powers up unknown
    logic [4:0] code;
    logic       done;
    logic       strobe;

    cal_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ANALOG SIDE
    // The DAC gives 24 + code units of I_u, and the half unit adds 0.5 once done
    // is high. The comparator resolves when strobe rises and its SR latch shows
    // the decision cmp_delay later, holding it until the next strobe. The logic
    // takes cmp a whole period after the strobe rises, so any delay below that
    // is allowed and the threshold sweep runs with a short and a late one.
    real threshold;                         // I_u
    real cmp_delay = 30.0;                  // ns

    function automatic real dac_current(input logic [4:0] value, input logic half);
        return 24.0 + value + (half ? 0.5 : 0.0);
    endfunction

    always @(posedge strobe)
        cmp <= #(cmp_delay) dac_current(code, done) > threshold;

    function automatic logic [4:0] expected_code(input real level);
        for (int value = 31; value >= 0; value--)
            if (24.0 + value <= level)
                return value;
        return 5'd0;
    endfunction

    // COUNTS
    int    checks = 0;
    int    failures = 0;
    int    unknown_outputs = 0;
    string case_name = "power-up";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
        end
    endtask

    // MONITORS
    // Edges are counted from the reset release, and an edge at the same instant
    // as the release is not counted.
    bit         watching = 0;
    realtime    release_time = 0;
    int         edges = 0;
    int         done_rises = 0;
    int         done_edge = -1;
    realtime    done_time = 0;
    int         strobe_count = 0;
    int         strobe_edges[$];
    logic [4:0] strobe_codes[$];
    realtime    strobe_rise = 0;
    int         pd_rise_edge = -1;
    realtime    pd_rise_time = -1;
    int         pd_fall_edge = -1;
    realtime    pd_fall_time = -1;
    int         strobes_at_pd_fall = 0;

    always @(posedge clk)
        if (rst_n === 1'b1 && $realtime > release_time)
            edges++;

    // $isunknown is taken on each output alone, because Icarus reports any
    // concatenation as unknown.
    always @(negedge clk)
        if (watching && ($isunknown(code) || $isunknown(done) || $isunknown(strobe))) begin
            unknown_outputs++;
            if (unknown_outputs <= 40)
                $display("UNKNOWN %s at %0.3f ns: code %b done %b strobe %b",
                         case_name, $realtime, code, done, strobe);
        end

    always @(posedge done)
        if (rst_n === 1'b1) begin
            done_rises++;
            if (done_rises == 1) begin
                done_edge = edges;
                done_time = $realtime;
            end
        end

    always @(negedge done)
        if (rst_n === 1'b1)
            check(0, "done fell without a reset");

    always @(code)
        if (rst_n === 1'b1 && done === 1'b1)
            check(0, $sformatf("code moved to %b while done", code));

    always @(posedge strobe)
        if (rst_n === 1'b1) begin
            strobe_count++;
            strobe_edges.push_back(edges);
            strobe_codes.push_back(code);
            strobe_rise = $realtime;
            check(done === 1'b0, "strobe while done");
        end

    always @(negedge strobe)
        if (rst_n === 1'b1)
            check($realtime - strobe_rise == PERIOD,
                  $sformatf("strobe lasted %0.3f ns", $realtime - strobe_rise));

    always @(posedge pd) begin
        pd_rise_edge = edges;
        pd_rise_time = $realtime;
    end

    always @(negedge pd) begin
        pd_fall_edge = edges;
        pd_fall_time = $realtime;
        strobes_at_pd_fall = strobe_count;
    end

    // STEPS
    // Waits for the clock edge that comes one period after the next one, moved
    // by offset (ns).
    task automatic near_edge(input real offset);
        @(posedge clk);
        #(PERIOD + offset);
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        watching = 1;
        #0.001;
        check(code === START_CODE && done === 1'b0 && strobe === 1'b0,
              $sformatf("outputs in reset: code %b done %b strobe %b", code, done, strobe));
    endtask

    task automatic release_reset();
        release_time = $realtime;
        edges = 0;
        done_rises = 0;
        done_edge = -1;
        done_time = 0;
        strobe_count = 0;
        strobe_edges.delete();
        strobe_codes.delete();
        pd_rise_edge = -1;
        pd_rise_time = -1;
        pd_fall_edge = -1;
        pd_fall_time = -1;
        rst_n = 1'b1;
    endtask

    // Reset for three periods, released half a period before an edge.
    task automatic start_search(input real level);
        threshold = level;
        assert_reset();
        repeat (3) @(posedge clk);
        near_edge(-PERIOD / 2);
        release_reset();
    endtask

    task automatic wait_edge(input int number);
        wait (edges >= number);
    endtask

    // Waits for done, then for twelve periods more.
    task automatic wait_held();
        int waited = 0;
        while (done !== 1'b1 && waited < 4 * CYCLE_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        repeat (12) @(posedge clk);
    endtask

    // CHECKS
    task automatic check_held();
        logic [4:0] expected = expected_code(threshold);
        real held_current = dac_current(code, done);
        check(done === 1'b1, "done low at the end");
        check(done_rises == 1, $sformatf("done rose %0d times", done_rises));
        check(strobe === 1'b0, "strobe high in hold");
        check(code === expected, $sformatf("code %b, expected %b", code, expected));
        if (threshold >= 24.0 && threshold < 56.0)
            check(held_current - threshold <= 0.5 && threshold - held_current < 0.5,
                  $sformatf("held current %0.1f against %0.1f", held_current, threshold));
    endtask

    // The last five strobes must be a whole search: the trial codes that the
    // threshold gives, 11 edges apart, with done two edges after the last.
    task automatic check_trajectory();
        logic [4:0] expected = expected_code(threshold);
        int first = strobe_edges.size() - STROBES;
        check(first >= 0, $sformatf("only %0d strobes", strobe_edges.size()));
        if (first >= 0) begin
            for (int index = 0; index < STROBES; index++) begin
                int bit_number = 4 - index;
                logic [4:0] trial = (expected & (5'b11110 << bit_number)) | (5'b00001 << bit_number);
                check(strobe_codes[first + index] === trial,
                      $sformatf("strobe %0d with code %b, expected %b", index, strobe_codes[first + index], trial));
                if (index > 0)
                    check(strobe_edges[first + index] - strobe_edges[first + index - 1] == BIT_CYCLES,
                          $sformatf("strobe %0d at edge %0d", index, strobe_edges[first + index]));
            end
            check(done_edge == strobe_edges[first + STROBES - 1] + 2,
                  $sformatf("done at edge %0d after the last strobe at %0d", done_edge, strobe_edges[first + STROBES - 1]));
        end
    endtask

    // shift is -1 where the release may have been taken at the edge it coincides with.
    task automatic check_normal(input int shift = 0);
        check(done_edge == CYCLES || done_edge == CYCLES + shift,
              $sformatf("done at edge %0d, expected %0d", done_edge, CYCLES));
        check(done_edge >= 0 && done_edge <= CYCLE_LIMIT, $sformatf("done at edge %0d", done_edge));
        check(strobe_count == STROBES, $sformatf("%0d strobes", strobe_count));
        if (strobe_edges.size() > 0)
            check(strobe_edges[0] == FIRST_STROBE_EDGE || strobe_edges[0] == FIRST_STROBE_EDGE + shift,
                  $sformatf("first strobe at edge %0d", strobe_edges[0]));
        check_trajectory();
        check_held();
    endtask

    // A pd that came during the search must restart it when pd falls.
    task automatic check_restarted();
        check(done_time > pd_fall_time, "done before pd fell");
        check(done_edge - pd_fall_edge >= FULL_SEARCH && done_edge - pd_fall_edge <= CYCLE_LIMIT,
              $sformatf("done %0d edges after pd fell", done_edge - pd_fall_edge));
        check(strobe_edges.size() >= STROBES && strobe_edges[strobe_edges.size() - STROBES] > pd_fall_edge,
              "the last search began before pd fell");
        check_trajectory();
        check_held();
    endtask

    // CASES
    task automatic threshold_sweep(input real delay);
        cmp_delay = delay;
        for (int step = 0; step <= 66; step++) begin
            real level = 23.0 + 0.5 * step;
            case_name = $sformatf("threshold %0.1f with cmp %0.0f ns after strobe", level, delay);
            start_search(level);
            wait_held();
            check_normal();
        end
        cmp_delay = 30.0;
    endtask

    // pd pulses after done, some of them on a clock edge
    task automatic pd_after_done(input real level);
        real widths[3] = '{1.0, 700.0, 3 * PERIOD};
        real phases[4] = '{0.0, 0.001, 500.0, PERIOD - 0.001};
        case_name = $sformatf("pd after done, threshold %0.1f", level);
        start_search(level);
        wait_held();
        foreach (widths[width]) begin
            foreach (phases[phase]) begin
                @(posedge clk);
                #(phases[phase]) pd = 1'b1;
                #(widths[width]) pd = 1'b0;
                repeat (3) @(posedge clk);
            end
        end
        check_normal();
    endtask

    // pd rises at an edge of the search plus a phase, and falls after width.
    // Pulses shorter than a period fall before the next edge.
    task automatic pd_in_search(input real level);
        int  rise_edges[10] = '{2, 3, 7, 12, 13, 24, 35, 46, 56, 57};
        real phases[4] = '{0.001, 300.0, 1000.0, 1700.0};
        real widths[6] = '{1.0, 100.0, 1000.0, 1699.0, 3 * PERIOD, 20 * PERIOD};
        foreach (rise_edges[edge_index]) begin
            foreach (phases[phase]) begin
                foreach (widths[width]) begin
                    if (widths[width] >= PERIOD || phases[phase] + widths[width] < PERIOD) begin
                        case_name = $sformatf("pd at edge %0d + %0.3f ns for %0.0f ns, threshold %0.1f",
                                              rise_edges[edge_index], phases[phase], widths[width], level);
                        start_search(level);
                        wait_edge(rise_edges[edge_index]);
                        #(phases[phase]) pd = 1'b1;
                        #(widths[width]) pd = 1'b0;
                        wait_held();
                        check_restarted();
                    end
                end
            end
        end

        // A pulse that ends before run rises is dropped. The MSB still gets its
        // ten settle periods after it.
        case_name = $sformatf("pd between the first two edges, threshold %0.1f", level);
        start_search(level);
        wait_edge(1);
        #300.0 pd = 1'b1;
        #1000.0 pd = 1'b0;
        wait_held();
        check_normal();

        case_name = $sformatf("pd across the reset release, threshold %0.1f", level);
        threshold = level;
        pd = 1'b1;
        assert_reset();
        repeat (3) @(posedge clk);
        near_edge(-PERIOD / 2);
        release_reset();
        wait_edge(10);
        #500.0 pd = 1'b0;
        wait_held();
        check_restarted();
    endtask

    // pd rises at every phase across the LSB strobe, FINISH and the first
    // period of HOLD in 25 ns steps, edges included. A pd that rose before the
    // edge that enters FINISH must restart the search, one that rose after it
    // must leave the held code alone, and one on that edge may do either.
    task automatic pd_around_finish(input real level);
        real widths[5] = '{1.0, 400.0, PERIOD, 1.5 * PERIOD, 8 * PERIOD};
        for (int step = 0; step <= 320; step++) begin
            real offset = -2 * PERIOD + 25.0 * step;   // from the edge that enters FINISH
            foreach (widths[width]) begin
                case_name = $sformatf("pd %0.0f ns from the FINISH edge for %0.0f ns, threshold %0.1f",
                                      offset, widths[width], level);
                start_search(level);
                wait_edge(CYCLES - 3);
                #(2 * PERIOD + offset) pd = 1'b1;
                #(widths[width]) pd = 1'b0;
                wait_held();
                if (offset > 0.0 || (offset == 0.0 && done_edge == CYCLES))
                    check_normal();
                else
                    check_restarted();
            end
        end
    endtask

    // Reset asserted during a run and released near a clock edge.
    task automatic reset_in_search(input real level);
        int  assert_edges[8] = '{5, 13, 14, 40, 57, 58, 59, 70};
        real offsets[7] = '{-100.0, -1.0, -0.001, 0.0, 0.001, 1.0, 100.0};
        foreach (assert_edges[edge_index]) begin
            foreach (offsets[offset]) begin
                case_name = $sformatf("reset at edge %0d, released %0.3f ns from an edge, threshold %0.1f",
                                      assert_edges[edge_index], offsets[offset], level);
                start_search(level);
                wait_edge(assert_edges[edge_index]);
                #600.0 assert_reset();
                repeat (2) @(posedge clk);
                near_edge(offsets[offset]);
                release_reset();
                wait_held();
                check_normal(offsets[offset] == 0.0 ? -1 : 0);
            end

            case_name = $sformatf("reset pulse of 100 ns after edge %0d, threshold %0.1f",
                                  assert_edges[edge_index], level);
            start_search(level);
            wait_edge(assert_edges[edge_index]);
            #600.0 assert_reset();
            #100.0 release_reset();
            wait_held();
            check_normal();
        end
    endtask

    // RUN
    // rst_n goes from unknown to low at 0 ns, so the reset takes effect before
    // the first clock edge.
    initial begin
        rst_n = 1'b0;

        threshold_sweep(30.0);
        threshold_sweep(PERIOD - 100.0);

        pd_after_done(23.0);
        pd_after_done(34.0);
        pd_after_done(39.5);
        pd_after_done(56.0);

        pd_in_search(36.5);
        pd_in_search(47.0);

        pd_around_finish(45.5);
        pd_around_finish(44.0);

        reset_in_search(41.5);
        reset_in_search(30.0);

        $display("cal_sar_tb: checks = %0d, failures = %0d, unknown_outputs = %0d",
                 checks, failures, unknown_outputs);
        $finish;
    end

endmodule
