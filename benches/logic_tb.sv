// Self-checking testbench of the self-test logic around a behavioural ring clock.
`timescale 1ns / 1ps

module logic_tb;

    // VERDICT AND TIMING
    localparam real REF_PERIOD_NS    = 50.0;
    localparam real GATE_NS          = 16 * REF_PERIOD_NS;
    localparam int  COUNT_MIN        = 95;
    localparam int  COUNT_MAX        = 105;
    localparam int  GUARDED_MIN      = 8;
    localparam int  COUNT_FULL       = 255;
    localparam int  WATCHDOG_PERIODS = 48;
    localparam int  SYNC_PERIODS     = 2;   // st_start reaches the watchdog through two flops
    localparam real TIMEOUT_NS       = 3000.0;
    localparam real HOLD_NS          = 16 * REF_PERIOD_NS;  // two count clocks of a 14 MHz ring
    localparam int  SWEEP_STEPS      = 40;

    // The transistor-level selftest bench stops at 1.3 us and raises st_start at 20 ns,
    // so a part in or near the window must finish within 1.28 us of st_start.
    localparam real DONE_LIMIT_NS = 1280.0;

    // Rising ring edges are placed this fraction of a ring period after a clk_ref edge.
    // With a count N that is an integer, 50 ns is N/4 ring periods, so every rising edge
    // then stays at least an eighth of a period away from every clk_ref edge and the
    // count is exactly N.
    localparam real LOCKED_PHASE = 0.125;

    logic       st_clk   = 1'b0;
    logic       clk_ref  = 1'b0;
    logic       st_start = 1'b0;
    logic       st_rst_n = 1'b1;
    logic       st_guard = 1'b0;
    logic [7:0] st_count;
    logic       st_done;
    logic       st_pass;

    edequa_selftest dut (.*);

    // REFERENCE
    // Rising edges at 25 ns + k * 50 ns.
    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

    // RING MODEL
    real    ring_mhz      = 0.0;   // 0 holds st_clk at ring_idle
    real    ring_first_ns = 0.0;   // first rising edge
    real    ring_stop_ns  = -1.0;  // no edge from here on, negative runs on
    real    jitter_ps     = 0.0;   // peak of a uniform jitter on each edge
    logic   ring_idle     = 1'b0;
    int     ring_epoch    = 0;     // bumped to load the settings above
    integer jitter_seed   = 7;

    // Every edge is placed from the first one, so the period does not pick up the
    // rounding to 1 ps of each delay.
    always begin : ring_model
        int  epoch;
        int  edge_index;
        real edge_ns;

        epoch      = ring_epoch;
        st_clk     = ring_idle;
        edge_index = 0;
        while (ring_mhz > 0.0 && epoch == ring_epoch) begin
            edge_ns = ring_first_ns + edge_index * 500.0 / ring_mhz;
            if (jitter_ps > 0.0)
                edge_ns += jitter_ps * 1.0e-3 * $dist_uniform(jitter_seed, -1000, 1000) / 1000.0;
            if (ring_stop_ns >= 0.0 && edge_ns >= ring_stop_ns)
                break;
            if (edge_ns > $realtime) begin
                fork
                    #(edge_ns - $realtime);
                    wait (ring_epoch != epoch);
                join_any
                disable fork;
            end
            if (epoch == ring_epoch) begin
                st_clk = (edge_index % 2 == 0);
                edge_index++;
            end
        end
        wait (ring_epoch != epoch);
    end

    task automatic set_ring(input real mhz, input real first_ns, input real stop_ns,
                            input real jitter, input logic idle);
        ring_mhz      = mhz;
        ring_first_ns = first_ns;
        ring_stop_ns  = stop_ns;
        jitter_ps     = jitter;
        ring_idle     = idle;
        ring_epoch++;
        #0;
    endtask

    // MONITORS
    bit  watching      = 1'b0;  // from reset release to the end of a case
    bit  holding       = 1'b0;  // after st_done
    bit  counting      = 1'b0;  // after st_start
    bit  stop_at_close = 1'b0;
    bit  unknown_seen;
    bit  early_pass;
    bit  moved_after_done;
    int  glitches;
    int  ring_cycles;
    real clock_rise_ns = 0.0;

    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the
    // outputs are gathered in a vector first.
    logic [9:0] outputs;
    assign outputs = {st_pass, st_done, st_count};

    always @(outputs) begin
        if (watching && $isunknown(outputs))
            unknown_seen = 1'b1;
        if (holding)
            moved_after_done = 1'b1;
    end

    // Sampled mid-period too, away from the clk_ref edge where st_done and st_pass both
    // change, because an output that is never cleared has no event.
    always @(negedge clk_ref) begin
        if (watching && $isunknown(outputs))
            unknown_seen = 1'b1;
        if (watching && st_done !== 1'b1 && st_pass !== 1'b0)
            early_pass = 1'b1;
    end

    always @(posedge st_clk)
        if (counting)
            ring_cycles++;

    // A high pulse of the gated clock shorter than 40% of the ring period is a glitch.
    always @(posedge dut.ring_clock)
        clock_rise_ns = $realtime;

    always @(negedge dut.ring_clock)
        if (watching && st_rst_n && ring_mhz > 0.0
                && $realtime - clock_rise_ns < 0.4 * 1000.0 / ring_mhz)
            glitches++;

    // The stopped-after-gate case stops the ring 1 ns after the counting gate closes.
    always @(negedge dut.gate)
        if (stop_at_close && watching)
            ring_stop_ns = $realtime + 1.0;

    // PRESCALER ACTIVITY
    bit watch_prescaler = 1'b0;
    int prescale_changes;
    int ring_clock_rises;

    always @(dut.prescale)
        if (watch_prescaler)
            prescale_changes++;

    always @(posedge dut.ring_clock)
        if (watch_prescaler)
            ring_clock_rises++;

    // RESULTS
    int  failures = 0;
    int  cases    = 0;
    real start_ns;
    real done_ns;
    bit  done_seen;
    int  count_seen;
    bit  pass_seen;
    int  sweep_low  = 256;
    int  sweep_high = -1;

    function automatic bit in_window(input int count, input bit guard);
        return guard ? (count >= GUARDED_MIN) : (count >= COUNT_MIN && count <= COUNT_MAX);
    endfunction

    task automatic report(input string name, input string stimulus, input string result,
                          input string problem);
        cases++;
        if (problem == "") begin
            $display("case %s: %s: %s PASS", name, stimulus, result);
        end else begin
            failures++;
            $display("case %s: %s: %s FAIL (%s)", name, stimulus, result, problem);
        end
    endtask

    // Icarus 13 returns no string from ?: on strings, so this is an if.
    function automatic string add(input string problem, input string item);
        if (problem == "")
            return item;
        return {problem, ", ", item};
    endfunction

    function automatic string common_problems();
        string problem = "";
        if (unknown_seen)
            problem = add(problem, "unknown output");
        if (early_pass)
            problem = add(problem, "st_pass high before st_done");
        if (moved_after_done)
            problem = add(problem, "outputs moved after st_done");
        if (glitches != 0)
            problem = add(problem, $sformatf("%0d glitches on the gated clock", glitches));
        return problem;
    endfunction

    // ONE SELF-TEST RUN
    // Reset with st_start low, then st_start at start_offset_ns after a clk_ref rising edge.
    // A locked ring has its rising edges at LOCKED_PHASE of a period after clk_ref edges.
    // Otherwise its first rising edge comes ring_lead_ns before st_start. A stop_after_ns
    // of zero or more stops the ring that long after st_start.
    task automatic run_selftest(input real mhz, input bit guard, input real start_offset_ns,
                                input bit locked, input real ring_lead_ns,
                                input real stop_after_ns, input real jitter, input logic idle);
        real edge_ns;
        real stop_ns;

        @(negedge clk_ref);
        watching = 1'b0;
        counting = 1'b0;
        st_start = 1'b0;
        st_rst_n = 1'b0;
        st_guard = guard;

        edge_ns = $realtime + 3.5 * REF_PERIOD_NS;
        stop_ns = (stop_after_ns >= 0.0) ? edge_ns + start_offset_ns + stop_after_ns : -1.0;
        if (mhz <= 0.0)
            set_ring(0.0, 0.0, -1.0, 0.0, idle);
        else if (locked)
            set_ring(mhz, edge_ns - 2 * REF_PERIOD_NS + LOCKED_PHASE * 1000.0 / mhz, stop_ns, jitter, idle);
        else
            set_ring(mhz, edge_ns + start_offset_ns - ring_lead_ns, stop_ns, jitter, idle);

        unknown_seen     = 1'b0;
        early_pass       = 1'b0;
        moved_after_done = 1'b0;
        glitches         = 0;
        ring_cycles      = 0;

        #20.0 st_rst_n = 1'b1;
        watching = 1'b1;

        #(edge_ns + start_offset_ns - $realtime);
        st_start = 1'b1;
        counting = 1'b1;
        start_ns = $realtime;

        fork
            wait (st_done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        done_seen = (st_done === 1'b1);
        done_ns   = $realtime;

        #0.5;
        count_seen = $isunknown(st_count) ? -1 : int'(st_count);
        pass_seen  = (st_pass === 1'b1);
        if (done_seen) begin
            holding = 1'b1;
            #(HOLD_NS);
            holding = 1'b0;
        end
        counting = 1'b0;
        st_start = 1'b0;
        watching = 1'b0;
    endtask

    // COUNTED CASE
    // The gate is exactly 16 clk_ref periods, so the count of a free-running ring is within
    // one of N = f * 800 ns / 4, and a locked ring counts exactly N. Every count allowed
    // must give the same verdict, or the case cannot decide and fails.
    task automatic counted_case(input string name, input real mhz, input bit guard,
                                input bit locked, input real start_offset_ns,
                                input real ring_lead_ns, input real jitter);
        real   nominal;
        real   slack;
        int    low;
        int    high;
        bit    verdict;
        bit    decided;
        string problem;
        string stimulus;
        string result;

        nominal = mhz * GATE_NS / 4000.0;
        if (locked) begin
            low  = $rtoi(nominal + 0.5);
            high = low;
            if (nominal - low > 1.0e-6 || low - nominal > 1.0e-6)
                $fatal(1, "case %s: a locked ring needs an integer count, not %f", name, nominal);
        end else begin
            // Edge placement to 1 ps and the jitter move each window end by that much.
            slack = (2.0 * jitter * 1.0e-3 + 1.0e-3) * mhz / 4000.0;
            low   = $rtoi($ceil(nominal - 1.0 - slack));
            high  = $rtoi($floor(nominal + 1.0 + slack));
        end
        if (low > COUNT_FULL)
            low = COUNT_FULL;
        if (high > COUNT_FULL)
            high = COUNT_FULL;

        verdict = in_window(low, guard);
        decided = 1'b1;
        for (int count = low; count <= high; count++)
            if (in_window(count, guard) != verdict)
                decided = 1'b0;

        run_selftest(mhz, guard, start_offset_ns, locked, ring_lead_ns, -1.0, jitter, 1'b0);

        problem = common_problems();
        if (!decided)
            problem = add(problem, "the counts allowed give both verdicts");
        if (!done_seen)
            problem = add(problem, "no st_done");
        else if (mhz >= 400.0 && done_ns - start_ns > DONE_LIMIT_NS)
            problem = add(problem, "st_done late");
        else if (done_ns - start_ns >= WATCHDOG_PERIODS * REF_PERIOD_NS)
            problem = add(problem, "st_done from the watchdog");
        if (count_seen < low || count_seen > high)
            problem = add(problem, "count outside the allowed range");
        if (pass_seen != verdict)
            problem = add(problem, "wrong verdict");

        stimulus = $sformatf("ring %0.3f MHz", mhz);
        if (locked)
            stimulus = {stimulus, " locked"};
        if (jitter > 0.0)
            stimulus = {stimulus, $sformatf(" with %0.0f ps jitter", jitter)};
        stimulus = {stimulus, $sformatf(", guard %0d, st_start %0.3f ns after clk_ref", guard, start_offset_ns)};
        result = $sformatf("count %0d (allowed %0d to %0d), done %0d after %0.1f ns, pass %0d (expected %0d)",
                           count_seen, low, high, done_seen, done_ns - start_ns, pass_seen, verdict);
        report(name, stimulus, result, problem);
    endtask

    // STOPPED RING CASE
    // The watchdog counts 48 clk_ref periods once st_start has passed its two flops,
    // so st_done must rise 48 to 50 periods after st_start, with st_pass low.
    task automatic stopped_case(input string name, input real mhz, input real stop_after_ns,
                                input logic idle, input bit at_gate_close);
        real   elapsed;
        int    count_limit;
        string problem;
        string stimulus;
        string result;

        stop_at_close = at_gate_close;
        run_selftest(mhz, 1'b0, 10.0, 1'b0, 30.37, stop_after_ns, 0.0, idle);
        stop_at_close = 1'b0;

        elapsed     = done_ns - start_ns;
        count_limit = ring_cycles / 4;
        problem     = common_problems();
        if (!done_seen)
            problem = add(problem, "no st_done");
        else if (elapsed < WATCHDOG_PERIODS * REF_PERIOD_NS
                 || elapsed > (WATCHDOG_PERIODS + SYNC_PERIODS) * REF_PERIOD_NS)
            problem = add(problem, "st_done not from the watchdog");
        if (count_seen < 0 || count_seen > count_limit)
            problem = add(problem, "count above the ring cycles counted");
        if (pass_seen)
            problem = add(problem, "st_pass high");

        if (mhz <= 0.0)
            stimulus = $sformatf("no ring, st_clk held %0d", idle);
        else if (at_gate_close)
            stimulus = $sformatf("ring %0.3f MHz stopped 1 ns after the gate closed", mhz);
        else if (stop_after_ns < 0.0)
            stimulus = $sformatf("ring %0.3f MHz, too slow to finish before the watchdog", mhz);
        else
            stimulus = $sformatf("ring %0.3f MHz stopped %0.1f ns after st_start", mhz, stop_after_ns);
        result = $sformatf("count %0d (allowed 0 to %0d), done %0d after %0.1f ns (%0.2f periods), pass %0d (expected 0)",
                           count_seen, count_limit, done_seen, elapsed, elapsed / REF_PERIOD_NS, pass_seen);
        report(name, stimulus, result, problem);
    endtask

    // PRESCALER GATE
    // With st_start low the gated clock and the prescaler must stay still while the ring
    // runs, after reset and after a finished run.
    task automatic prescaler_case(input real mhz);
        int    idle_changes;
        int    idle_rises;
        int    run_changes;
        int    after_changes;
        int    after_rises;
        string problem = "";

        @(negedge clk_ref);
        st_start = 1'b0;
        st_rst_n = 1'b0;
        st_guard = 1'b0;
        set_ring(mhz, $realtime + 0.37, -1.0, 0.0, 1'b0);
        #20.0 st_rst_n = 1'b1;

        prescale_changes = 0;
        ring_clock_rises = 0;
        watch_prescaler  = 1'b1;
        #1000.0;
        idle_changes = prescale_changes;
        idle_rises   = ring_clock_rises;

        prescale_changes = 0;
        st_start = 1'b1;
        fork
            wait (st_done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        run_changes = prescale_changes;
        if (st_done !== 1'b1)
            problem = add(problem, "no st_done");

        // The latch closes at the next low phase of st_clk.
        st_start = 1'b0;
        #10.0;
        prescale_changes = 0;
        ring_clock_rises = 0;
        #1000.0;
        after_changes   = prescale_changes;
        after_rises     = ring_clock_rises;
        watch_prescaler = 1'b0;

        if (idle_changes != 0 || idle_rises != 0)
            problem = add(problem, "prescaler clocked after reset");
        if (run_changes == 0)
            problem = add(problem, "prescaler still during the run");
        if (after_changes != 0 || after_rises != 0)
            problem = add(problem, "prescaler clocked after the run");

        report("prescaler_gated",
               $sformatf("ring %0.3f MHz, st_start low 1 us, a run, st_start low 1 us", mhz),
               $sformatf("prescaler changes %0d / %0d / %0d, gated clock rises %0d / - / %0d",
                         idle_changes, run_changes, after_changes, idle_rises, after_rises),
               problem);
    endtask

    // SEQUENCE
    initial begin : cases_run
        real   model_mhz;
        int    sweep_failures;
        string name;

        if (!$value$plusargs("ring_mhz=%f", model_mhz))
            $fatal(1, "no +ring_mhz");
        if (model_mhz <= 0.0)
            $fatal(1, "+ring_mhz must be positive");
        $display("ring model at %0.3f MHz", model_mhz);

        // Healthy part at the model's frequency
        counted_case("healthy", model_mhz, 1'b0, 1'b0, 10.0, 30.37, 0.0);
        counted_case("healthy_jitter", model_mhz, 1'b0, 1'b0, 10.0, 30.37, 10.0);
        counted_case("ideal_500", 500.0, 1'b0, 1'b1, 10.0, 0.0, 0.0);

        // Window edges
        counted_case("count_94", 470.0, 1'b0, 1'b1, 10.0, 0.0, 0.0);
        counted_case("count_95", 475.0, 1'b0, 1'b1, 10.0, 0.0, 0.0);
        counted_case("count_105", 525.0, 1'b0, 1'b1, 10.0, 0.0, 0.0);
        counted_case("count_106", 530.0, 1'b0, 1'b1, 10.0, 0.0, 0.0);

        // Guarded verdict
        counted_case("guarded_12", 60.0, 1'b1, 1'b1, 10.0, 0.0, 0.0);
        counted_case("guarded_8", 40.0, 1'b1, 1'b1, 10.0, 0.0, 0.0);
        counted_case("guarded_7", 35.0, 1'b1, 1'b1, 10.0, 0.0, 0.0);
        counted_case("guarded_5", 25.0, 1'b1, 1'b1, 10.0, 0.0, 0.0);

        // Saturation
        counted_case("saturated", 1600.0, 1'b0, 1'b1, 10.0, 0.0, 0.0);
        counted_case("saturated_guarded", 1600.0, 1'b1, 1'b1, 10.0, 0.0, 0.0);

        // Stopped ring
        stopped_case("stopped_never_low", 0.0, -1.0, 1'b0, 1'b0);
        stopped_case("stopped_never_high", 0.0, -1.0, 1'b1, 1'b0);
        stopped_case("stopped_in_settle", 500.0, 20.0, 1'b0, 1'b0);
        stopped_case("stopped_in_gate", 500.0, 500.0, 1'b0, 1'b0);
        stopped_case("stopped_after_gate", 500.0, -1.0, 1'b0, 1'b1);

        // A ring that settles but is too slow to close the gate before the watchdog
        stopped_case("slow_ring_watchdog", 14.0, -1.0, 1'b0, 1'b0);

        // st_start against clk_ref
        counted_case("start_at_ref_edge", model_mhz, 1'b0, 1'b0, 0.0, 30.37, 0.0);
        counted_case("start_after_ref_edge", model_mhz, 1'b0, 1'b0, 0.001, 30.37, 0.0);
        counted_case("start_before_ref_edge", model_mhz, 1'b0, 1'b0, REF_PERIOD_NS - 0.001, 30.37, 0.0);

        // st_start against st_clk, which the locked 500 MHz ring raises 0.25 ns after clk_ref
        counted_case("start_before_ring_rise", 500.0, 1'b0, 1'b1, 0.249, 0.0, 0.0);
        counted_case("start_after_ring_rise", 500.0, 1'b0, 1'b1, 0.251, 0.0, 0.0);
        counted_case("start_before_ring_fall", 500.0, 1'b0, 1'b1, 1.249, 0.0, 0.0);
        counted_case("start_after_ring_fall", 500.0, 1'b0, 1'b1, 1.251, 0.0, 0.0);

        // clk_ref phase sweep
        // st_start steps over one clk_ref period, and the ring's lead on st_start moves
        // by a further 0.37 ns a step, so both phases against clk_ref are swept.
        sweep_failures = failures;
        for (int step = 0; step < SWEEP_STEPS; step++) begin
            name = $sformatf("sweep_%02d", step);
            counted_case(name, model_mhz, 1'b0, 1'b0, step * REF_PERIOD_NS / SWEEP_STEPS,
                         30.0 + 0.37 * step, 0.0);
            if (count_seen < sweep_low)
                sweep_low = count_seen;
            if (count_seen > sweep_high)
                sweep_high = count_seen;
        end
        $display("sweep: %0d steps, counts %0d to %0d, %0d failed",
                 SWEEP_STEPS, sweep_low, sweep_high, failures - sweep_failures);

        prescaler_case(model_mhz);

        $display("logic_failures=%0d cases=%0d", failures, cases);
        $finish;
    end

    // A stuck sequence must not hang the bench.
    initial begin
        #1.0e6;
        $fatal(1, "the bench ran past 1 ms");
    end

endmodule
