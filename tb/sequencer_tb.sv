`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    logic rst_n;
    logic hit = 1'bx;
    logic range = 1'b0;
    logic replica_done = 1'b0;
    logic ta_v, ta_i, ra, tb_v, tb_i, rb, park, quiet, fast, valid, selected, replica_run;

    int failures = 0;
    int reset_unknowns = 0;
    int cycle = 0;

    // replica cases: delay in ns, silent, stuck high, expected hold count
    real replica_delays[8] = '{1127.0, 1400.0, 1692.0, 1711.0, 2300.0, 500.0, 0.0, 0.0};
    bit  replica_silent[8] = '{0, 0, 0, 0, 0, 0, 0, 1};
    bit  replica_high[8]   = '{0, 0, 0, 0, 0, 0, 1, 0};
    int  replica_counts[8] = '{5, 7, 9, 9, 11, 4, 4, 11};

    sequencer dut (.*);

    int SETTLE_CYCLES, GAP_CYCLES, QUIET_DELAY, STUCK_CYCLES;
    initial begin
        SETTLE_CYCLES = dut.SETTLE_CYCLES;
        GAP_CYCLES    = dut.GAP_CYCLES;
        QUIET_DELAY   = dut.QUIET_DELAY;
        STUCK_CYCLES  = dut.STUCK_CYCLES;
    end

    // replica: done rises replica_delay after run, unless it never comes or sticks high
    real replica_delay = 1400.0;
    bit replica_never = 1'b0;
    bit replica_stuck = 1'b0;
    realtime replica_rise = 0;
    always @(posedge replica_run) replica_rise = $realtime;
    initial forever begin
        #1;
        replica_done = replica_stuck ||
                       (replica_run && !replica_never && $realtime - replica_rise >= replica_delay);
    end

    // hold count that a number of replica clocks must give
    function automatic int expected_peak(input int clocks);
        int steps;
        steps = clocks > dut.REPLICA_OFFSET ? (clocks - dut.REPLICA_OFFSET) >> dut.REPLICA_SHIFT : 0;
        if (steps < dut.PEAK_COUNT_MIN) steps = dut.PEAK_COUNT_MIN;
        if (steps > dut.PEAK_COUNT_MAX) steps = dut.PEAK_COUNT_MAX;
        return steps;
    endfunction

    // clocks from a hit raised just after an edge to the input-side switch opening
    function automatic int hold_latency_now();
        return expected_peak(dut.replica_clocks) + 5;
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at cycle %0d (%0t): %s", cycle, $time, what);
    endtask

    task automatic wait_cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // switch rules, sampled between edges
    logic [6:0] switches, switches_last;
    int open_loop_run = 0;
    assign switches = {ta_v, ta_i, ra, tb_v, tb_i, rb, park};

    function automatic bit swapped(input logic a_last, input logic a_now,
                                   input logic b_last, input logic b_now);
        return (a_last & ~a_now & ~b_last & b_now) | (b_last & ~b_now & ~a_last & a_now);
    endfunction

    always @(negedge clk) begin
        cycle++;
        if (rst_n) begin
            if (ta_i & ra) fail("plate Ai on the input and on the output");
            if (ta_v & ra) fail("plate Av on vtrk and on the buffer input");
            if (tb_i & rb) fail("plate Bi on the input and on the output");
            if (tb_v & rb) fail("plate Bv on vtrk and on the buffer input");
            if (ra & rb) fail("both capacitors read");
            if (park & (ra | rb)) fail("park closed across a read capacitor");
            if (ta_i & tb_i) fail("both capacitors on the input");
            if (ta_v & tb_v) fail("both capacitors on vtrk");

            if (!(park | ra | rb)) open_loop_run++;
            else open_loop_run = 0;
            if (open_loop_run == 2) fail("buffer unparked with no capacitor for two clocks");

            if (swapped(switches_last[4], ra, switches_last[1], rb)) fail("read A and read B swapped on one edge");
            if (swapped(switches_last[4], ra, switches_last[0], park)) fail("read A and park swapped on one edge");
            if (swapped(switches_last[1], rb, switches_last[0], park)) fail("read B and park swapped on one edge");
            if (swapped(switches_last[5], ta_i, switches_last[2], tb_i)) fail("input switches swapped on one edge");
            if (swapped(switches_last[6], ta_v, switches_last[3], tb_v)) fail("vtrk switches swapped on one edge");
            if (swapped(switches_last[5], ta_i, switches_last[4], ra)) fail("plate Ai switches swapped on one edge");
            if (swapped(switches_last[6], ta_v, switches_last[4], ra)) fail("plate Av switches swapped on one edge");
            if (swapped(switches_last[2], tb_i, switches_last[1], rb)) fail("plate Bi switches swapped on one edge");
            if (swapped(switches_last[3], tb_v, switches_last[1], rb)) fail("plate Bv switches swapped on one edge");
        end
        switches_last = switches;
    end

    // event bookkeeping
    int reads = 0;
    logic valid_last = 1'b0;
    always @(negedge clk) begin
        if (rst_n && valid !== valid_last) reads++;
        valid_last = valid;
    end

    task automatic check_known(input string when);
        logic [11:0] outputs;
        outputs = {ta_v, ta_i, ra, tb_v, tb_i, rb, park, quiet, fast, valid, selected, replica_run};
        for (int i = 0; i < 12; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                reset_unknowns++;
                $display("UNKNOWN output bit %0d %s", i, when);
            end
    endtask

    // one event: hit high for a number of clocks, raised just after an edge
    task automatic pulse(input int length);
        @(posedge clk);
        #1 hit = 1'b1;
        wait_cycles(length);
        #1 hit = 1'b0;
    endtask

    // clocks from a hit raised now until the tracking capacitor's input side opens
    task automatic hold_latency(output int clocks, input logic expect_b);
        logic tracking;
        clocks = 0;
        tracking = expect_b ? tb_i : ta_i;
        if (!tracking) fail("expected capacitor is not tracking before the event");
        while ((expect_b ? tb_i : ta_i) && clocks < 100) begin
            @(posedge clk);
            #1 clocks++;
        end
    endtask

    task automatic event_at_idle(input logic expect_b, input int length);
        int clocks;
        int reads_before;
        reads_before = reads;
        @(posedge clk);
        #1 hit = 1'b1;
        fork
            begin
                wait_cycles(length);
                #1 hit = 1'b0;
            end
            hold_latency(clocks, expect_b);
        join
        if (clocks != hold_latency_now())
            fail($sformatf("hold after %0d clocks, expected %0d", clocks, hold_latency_now()));
        wait_cycles(8);
        if (reads != reads_before + 1) fail($sformatf("%0d reads for one event", reads - reads_before));
        if (selected !== expect_b) fail("wrong capacitor selected");
        if (expect_b ? !rb : !ra) fail("held capacitor not read");
        if (expect_b ? !(ta_i & ta_v) : !(tb_i & tb_v)) fail("released capacitor not tracking");
    endtask

    task automatic expect_quiet_after_fall(input int hit_length);
        // quiet must come back QUIET_DELAY clocks after the synchronised hit falls
        int clocks = 0;
        if (quiet) fail("quiet high while an event is in flight");
        while (!quiet && clocks < 1000) begin
            @(posedge clk);
            #1 clocks++;
        end
        if (clocks > QUIET_DELAY + hit_length + 10) fail($sformatf("quiet back after %0d clocks", clocks));
    endtask

    int clocks, first_fast_drop;

    function automatic bit reset_state();
        return fast && !quiet && park && ta_v && ta_i && !tb_v && !tb_i && !ra && !rb;
    endfunction

    // clocks from rst_n rising to the end of the fast mode, with hit low
    task automatic first_settle(output int count);
        #1 rst_n = 1'b0;
        wait_cycles(5);
        #1 rst_n = 1'b1;
        reads = 0;
        count = 0;
        while (fast && count < 2000) begin
            @(posedge clk);
            #1 count++;
        end
    endtask

    // a range change from wherever the sequencer is: the reset state within four clocks, a full
    // settle, both baselines and then an event held with the new range's count
    task automatic change_range(input string where);
        int settle, reads_before;
        #1 range = ~range;
        wait_cycles(4);
        #1 if (!reset_state()) fail($sformatf("range change %s: no reset state four clocks later", where));
        settle = 0;
        while (fast && settle < 4000) begin
            @(posedge clk);
            #1 settle++;
        end
        if (settle < SETTLE_CYCLES - 4)
            fail($sformatf("range change %s: fast dropped %0d clocks later", where, settle));
        wait (!hit);
        reads_before = reads;
        clocks = 0;
        wait_reads(reads_before + 2, 300);
        if (reads != reads_before + 2) fail($sformatf("range change %s: %0d baseline reads", where, reads - reads_before));
        wait_cycles(2);
        if (selected !== 1'b1 || !rb || !ta_i || !ta_v || !quiet)
            fail($sformatf("range change %s: state after the baselines", where));
        event_at_idle(1'b0, 30);
        expect_quiet_after_fall(30);
    endtask

    task automatic reset_pulse();
        #1 rst_n = 1'b0;
        wait_cycles(5);
        #1 rst_n = 1'b1;
        reads = 0;
    endtask

    // clocks counts on from where the caller left it
    task automatic wait_reads(input int count, input int limit);
        while (reads < count && clocks < limit) begin
            @(posedge clk);
            #1 clocks++;
        end
    endtask

    initial begin
        // reset test: every output known while rst_n is low and after it rises
        rst_n = 1'b0;
        #1 check_known("at reset");
        wait_cycles(3);
        #1 check_known("during reset");
        hit = 1'b0;
        if (!(fast && !quiet && park && ta_v && ta_i && !tb_v && !tb_i && !ra && !rb))
            fail("reset state");

        // a hit near the end of reset keeps the servo fast for a full settle after it
        wait_cycles(200);
        #1 hit = 1'b1;
        wait_cycles(20);
        #1 hit = 1'b0;
        wait_cycles(30);
        #1 rst_n = 1'b1;
        wait_cycles(1);
        #1 check_known("after reset");

        clocks = 0;
        while (fast && clocks < 2000) begin
            @(posedge clk);
            #1 clocks++;
        end
        if (clocks < SETTLE_CYCLES - 5) fail($sformatf("fast dropped %0d clocks after reset", clocks));

        // a hit during the settle restarts it
        #1 rst_n = 1'b0;
        wait_cycles(5);
        #1 rst_n = 1'b1;
        wait_cycles(100);
        pulse(20);
        clocks = 0;
        while (fast && clocks < 2000) begin
            @(posedge clk);
            #1 clocks++;
        end
        if (clocks < SETTLE_CYCLES) fail($sformatf("fast dropped %0d clocks after a settle hit", clocks));

        // two empty holds, A then B
        clocks = 0;
        while (reads < 2 && clocks < 200) begin
            @(posedge clk);
            #1 clocks++;
        end
        if (reads != 2) fail($sformatf("%0d baseline reads", reads));
        wait_cycles(2);
        if (selected !== 1'b1 || !rb || !ta_i || !ta_v) fail("state after the baselines");
        if (!quiet) fail("quiet low after the baselines");

        // events alternate between the capacitors
        event_at_idle(1'b0, 30);
        expect_quiet_after_fall(30);
        event_at_idle(1'b1, 30);
        expect_quiet_after_fall(30);

        // a second hit during the count is ignored
        reads = 0;
        pulse(3);
        wait_cycles(3);
        pulse(3);
        wait_cycles(60);
        if (reads != 1) fail($sformatf("%0d reads for a hit during the count", reads));
        if (selected !== 1'b0) fail("wrong capacitor after an ignored hit");
        wait_cycles(QUIET_DELAY + 10);

        // a stuck hit lets the servo run again, and the channel recovers
        reads = 0;
        @(posedge clk);
        #1 hit = 1'b1;
        wait_cycles(hold_latency_now() + 10);
        if (reads != 1) fail("no read for the stuck event");
        if (quiet) fail("quiet high too early with a stuck hit");
        wait_cycles(STUCK_CYCLES + 5);
        if (!quiet) fail("quiet still low with a hit stuck high");
        wait_cycles(100);
        if (reads != 1) fail("a stuck hit started another count");
        #1 hit = 1'b0;
        wait_cycles(QUIET_DELAY + 10);
        event_at_idle(1'b0, 30);

        // a one-clock kick from a capacitor starting to track does not restart the baselines
        reset_pulse();
        wait_cycles(SETTLE_CYCLES + GAP_CYCLES + 10);
        pulse(1);
        clocks = 0;
        wait_reads(2, 200);
        if (reads != 2 || fast) fail("a one-clock hit restarted the baselines");

        // an event during a baseline hold repeats both baselines
        reset_pulse();
        wait_cycles(SETTLE_CYCLES + GAP_CYCLES + 2);
        pulse(4);
        clocks = 0;
        wait_reads(1, 100);
        wait_cycles(2);
        if (reads != 1) fail($sformatf("%0d reads after a disturbed baseline", reads));
        if (!fast) fail("disturbed baseline did not return to the settle");
        wait_reads(3, 4000);
        if (reads != 3) fail($sformatf("%0d reads after the repeated baselines", reads));
        if (clocks < SETTLE_CYCLES + 2 * GAP_CYCLES) fail("baselines repeated without a settle");

        // leaving reset in the 20 pC range is no range change
        range = 1'b0;
        first_settle(first_fast_drop);
        range = 1'b1;
        first_settle(clocks);
        if (clocks != first_fast_drop) fail($sformatf("settle of %0d clocks in the 20 pC range, %0d in the 2 pC range",
                                                       clocks, first_fast_drop));
        clocks = 0;
        wait_reads(2, 200);

        // range changes in both directions from idle, while B is read
        event_at_idle(1'b0, 30);
        expect_quiet_after_fall(30);
        change_range("at idle");
        change_range("at idle, back");

        // range changes at every clock of an event, from its hit to well after its read
        for (int offset = 0; offset < 32; offset++) begin
            @(posedge clk);
            #1 hit = 1'b1;
            fork
                begin
                    wait_cycles(6);
                    #1 hit = 1'b0;
                end
                begin
                    wait_cycles(offset);
                    change_range($sformatf("%0d clocks into an event", offset));
                end
            join
        end

        // range changes at every clock of the settle's end and both baseline holds
        for (int offset = -4; offset < 2 * (GAP_CYCLES + 8) + 4; offset++) begin
            reset_pulse();
            wait_cycles(SETTLE_CYCLES + offset);
            change_range($sformatf("%0d clocks after the settle", offset));
        end

        // a range change while a stuck hit keeps the sequencer waiting for it to fall
        @(posedge clk);
        #1 hit = 1'b1;
        wait_cycles(hold_latency_now() + 20);
        fork
            begin
                wait_cycles(10);
                #1 hit = 1'b0;
            end
            change_range("with a stuck hit");
        join

        // replica times of the corners and beyond, each measured within the settle and giving its
        // count; a replica that never answers or answers at once gives the longest or shortest count
        for (int number = 0; number < 8; number++) begin
            replica_delay = replica_delays[number];
            replica_never = replica_silent[number];
            replica_stuck = replica_high[number];
            first_settle(clocks);
            if (replica_run && !replica_never)
                fail($sformatf("replica of %0.0f ns still running at the end of the settle", replica_delay));
            if (!replica_never && !replica_stuck &&
                (dut.replica_clocks < $ceil(replica_delay / PERIOD) || dut.replica_clocks > $ceil(replica_delay / PERIOD) + 2))
                fail($sformatf("replica of %0.0f ns counted %0d clocks", replica_delay, dut.replica_clocks));
            if (expected_peak(dut.replica_clocks) != replica_counts[number])
                fail($sformatf("replica of %0.0f ns gives a count of %0d, expected %0d", replica_delay,
                               expected_peak(dut.replica_clocks), replica_counts[number]));
            clocks = 0;
            wait_reads(2, 200);
            event_at_idle(1'b0, 30);
            expect_quiet_after_fall(30);
        end
        replica_delay = 1400.0;
        replica_never = 1'b0;
        replica_stuck = 1'b0;

        // a range change during the replica's measurement starts it again from a charged capacitor
        reset_pulse();
        wait_cycles(40);
        #1 range = ~range;
        wait_cycles(4);
        #1 if (replica_run) fail("replica still running after a range change");
        clocks = 0;
        while (!replica_run && clocks < 20) begin
            @(posedge clk);
            #1 clocks++;
        end
        if (clocks < 6) fail($sformatf("replica restarted after %0d clocks of precharge", clocks));
        while (fast) @(posedge clk);
        if (dut.replica_clocks < $ceil(replica_delay / PERIOD) || dut.replica_clocks > $ceil(replica_delay / PERIOD) + 2)
            fail($sformatf("replica counted %0d clocks after a restart", dut.replica_clocks));

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #2ms;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
