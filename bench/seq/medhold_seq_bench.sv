`timescale 1ns / 1ps

module medhold_seq_bench;

    localparam real PERIOD   = 100.0;
    localparam real BASELINE = 0.5;
    localparam real PEAKING  = 2000.0;
    localparam real STEP     = 5.0;
    localparam real LAUNCH   = 10.0;
    localparam real QUIET    = 12.0 * PEAKING;
    localparam real WATCHDOG = 9.0e6;

    // held output against the input peak, the specification's pedestal limit
    localparam real HELD_BOUND = 0.008;

    // change of the held output over a hold with a pulse piled on it
    localparam real PILEUP_BOUND = 0.001;

    localparam int CLEAR_CLOCKS   = 10;
    localparam int SETTLE_CLOCKS  = 30;
    localparam int DISCARD_CLOCKS = 20;
    localparam int HOLD_CLOCKS    = 100;
    localparam int STOP_CLOCKS    = 100;
    localparam int SYNC_CLOCKS    = 2;

    typedef enum int {CLEAR, SETTLE, TRACK, HOLD, UNKNOWN} phase_t;

    localparam int BY_TABLE   = 0;
    localparam int BY_PEAK    = 1;
    localparam int BY_DISCARD = 2;
    localparam int BY_TIMEOUT = 3;
    localparam int BY_RESET   = 4;

    logic        clk = 1'b0;
    logic        channel_clk;
    logic        rst_n = 1'b0;
    logic        test = 1'b0;
    logic [15:0] count = 16'd0;
    logic        forced_pk = 1'b0;
    logic        forced_stop = 1'b0;
    logic        model_pk, model_stop;
    logic        pk, stop;
    logic        gate, hold, reset;
    real         vin = BASELINE;
    real         vout, hold_node;

    int failures = 0;
    int checks = 0;
    int unknowns = 0;

    // the bench can force pk or stop on top of the channel's own
    assign pk = model_pk | forced_pk;
    assign stop = model_stop | forced_stop;

    medhold_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .pk    (pk),
        .stop  (stop),
        .test  (test),
        .count (count),
        .gate  (gate),
        .hold  (hold),
        .reset (reset)
    );

    // the model steps from its clock edge on, so its clock lags by 1 ns to keep pk and stop off the
    // sequencer's edges, where the order of events in one time step would decide what is sampled
    assign #1 channel_clk = clk;

    medhold_model channel (
        .clk   (channel_clk),
        .vin   (vin),
        .gate  (gate),
        .reset (reset),
        .vout  (vout),
        .hold  (hold_node),
        .pk    (model_pk),
        .stop  (model_stop)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // reporting

    function automatic string stamp();
        return $sformatf("%.3f us", $realtime / 1000.0);
    endfunction

    function automatic void fail(input string reason);
        failures++;
        $display("FAIL at %s: %s", stamp(), reason);
    endfunction

    function automatic void check(input bit ok, input string reason);
        checks++;
        if (!ok)
            fail(reason);
    endfunction

    function automatic string phase_name(input phase_t phase);
        case (phase)
            CLEAR:   return "CLEAR";
            SETTLE:  return "SETTLE";
            TRACK:   return "TRACK";
            HOLD:    return "HOLD";
            default: return "no state";
        endcase
    endfunction

    function automatic phase_t decode(input logic r, input logic g, input logic h);
        case ({r, g, h})
            3'b100:  return CLEAR;
            3'b110:  return SETTLE;
            3'b010:  return TRACK;
            3'b001:  return HOLD;
            default: return UNKNOWN;
        endcase
    endfunction

    function automatic int hold_clocks();
        return (test && count > HOLD_CLOCKS) ? int'(count) : HOLD_CLOCKS;
    endfunction

    // shaper pulse train

    real    pulse_start[$];
    real    pulse_amplitude[$];
    real    baseline_offset = 0.0;
    realtime last_pulse = -1.0e9;

    function automatic real shaper(input real age, input real amplitude);
        real x;
        if (age <= 0.0)
            return 0.0;
        x = age / PEAKING;
        return amplitude * x * x * x * x * $exp(4.0 - 4.0 * x);
    endfunction

    function automatic void launch(input real amplitude, input realtime start);
        pulse_start.push_back(start);
        pulse_amplitude.push_back(amplitude);
        if (start > last_pulse)
            last_pulse = start;
    endfunction

    initial forever begin
        real level;
        level = BASELINE + baseline_offset;
        for (int i = pulse_start.size() - 1; i >= 0; i--)
            if ($realtime - pulse_start[i] > 40.0 * PEAKING) begin
                pulse_start.delete(i);
                pulse_amplitude.delete(i);
            end
        for (int i = 0; i < pulse_start.size(); i++)
            level += shaper($realtime - pulse_start[i], pulse_amplitude[i]);
        vin = level;
        #(STEP);
    end

    task automatic ramp_baseline(input real target, input real volts_per_us);
        real step;
        step = volts_per_us * STEP / 1000.0;
        while (baseline_offset > target) begin
            #(STEP);
            baseline_offset = (baseline_offset - step > target) ? baseline_offset - step : target;
        end
    endtask

    // unknown outputs

    bit armed = 1'b0;

    // $isunknown is wrong inside an automatic function in Icarus 13, so the reduction is used
    function automatic void check_known(input string when);
        if (armed && (^{gate, hold, reset}) === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output at %s: gate %b hold %b reset %b", when, gate, hold, reset));
        end
    endfunction

    always @(gate or hold or reset)
        check_known("an output change");

    always @(clk)
        check_known("a clock edge");

    // timing table monitor

    phase_t  phase = CLEAR;
    int      clocks = 0;
    int      stop_run = 0;
    int      hold_length = HOLD_CLOCKS;
    bit      flagged = 1'b0;
    int      entries[5];
    realtime entry_time = 0.0;
    realtime last_edge = -1.0;
    realtime last_reset = -1.0;
    realtime pk_rise = -1.0;
    int      pk_edges = 1000;
    int      exit_latency = 0;
    logic    pk_first = 1'b0, pk_seen = 1'b0;
    logic    stop_first = 1'b0, stop_seen = 1'b0;

    int      visit_phase[$];
    int      visit_clocks[$];
    int      visit_next[$];
    int      visit_cause[$];
    realtime visit_start[$];

    function automatic void record(input phase_t next, input int length, input int cause);
        visit_phase.push_back(phase);
        visit_clocks.push_back(length);
        visit_next.push_back(next);
        visit_cause.push_back(cause);
        visit_start.push_back(entry_time);
    endfunction

    function automatic int last_visit(input phase_t target);
        for (int i = visit_phase.size() - 1; i >= 0; i--)
            if (visit_phase[i] == target)
                return i;
        return -1;
    endfunction

    function automatic void enter(input phase_t next, input realtime at);
        phase = next;
        clocks = 0;
        stop_run = 0;
        flagged = 1'b0;
        entry_time = at;
        entries[next]++;
        if (next == HOLD)
            hold_length = hold_clocks();
    endfunction

    always @(posedge pk) begin
        pk_rise = $realtime;
        pk_edges = 0;
    end

    always @(posedge clk) begin : table_check
        realtime edge_time;
        logic    pk_now, stop_now;
        phase_t  expected, observed;
        int      next_clocks, cause, run;

        edge_time = $realtime;
        last_edge = edge_time;
        pk_now = pk;
        stop_now = stop;
        if (pk_edges < 1000)
            pk_edges++;

        if (!rst_n) begin
            #1;
            if (!armed) begin
                armed = 1'b1;
                check(decode(reset, gate, hold) == CLEAR,
                      $sformatf("power-up outputs with rst_n low: reset %b gate %b hold %b", reset, gate, hold));
                check_known("the first clock edge");
            end else if (decode(reset, gate, hold) != CLEAR && !flagged) begin
                flagged = 1'b1;
                fail($sformatf("outputs left CLEAR while rst_n was low: reset %b gate %b hold %b", reset, gate, hold));
            end
        end else begin
            next_clocks = clocks + 1;
            expected = phase;
            cause = BY_TABLE;
            run = (phase == TRACK && stop_seen) ? stop_run + 1 : 0;
            case (phase)
                CLEAR:
                    if (next_clocks == CLEAR_CLOCKS)
                        expected = SETTLE;
                SETTLE:
                    if (next_clocks == SETTLE_CLOCKS)
                        expected = TRACK;
                TRACK:
                    if (pk_seen) begin
                        expected = (next_clocks <= DISCARD_CLOCKS) ? CLEAR : HOLD;
                        cause = (next_clocks <= DISCARD_CLOCKS) ? BY_DISCARD : BY_PEAK;
                    end else if (run == STOP_CLOCKS) begin
                        expected = CLEAR;
                        cause = BY_TIMEOUT;
                    end
                HOLD:
                    if (next_clocks == hold_length)
                        expected = CLEAR;
                default: ;
            endcase
            stop_run = run;
            pk_seen = pk_first;
            pk_first = pk_now;
            stop_seen = stop_first;
            stop_first = stop_now;

            #1;
            // an rst_n fall at this edge belongs to the reset monitor
            if (last_reset < edge_time) begin
                observed = decode(reset, gate, hold);
                if (observed != expected && !flagged) begin
                    flagged = 1'b1;
                    check(1'b0, $sformatf("%s for %0d clocks: the timing table gives %s, the outputs give %s (reset %b gate %b hold %b)",
                                          phase_name(phase), next_clocks, phase_name(expected), phase_name(observed),
                                          reset, gate, hold));
                end else if (observed != phase) begin
                    checks++;
                end
                if (observed != phase) begin
                    exit_latency = pk_edges;
                    record(observed, next_clocks, observed == expected ? cause : BY_TABLE);
                    enter(observed, edge_time);
                end else begin
                    clocks = next_clocks;
                end
            end
        end
    end

    always @(negedge rst_n) begin
        realtime at;
        at = $realtime;
        last_reset = at;
        pk_first = 1'b0;
        pk_seen = 1'b0;
        stop_first = 1'b0;
        stop_seen = 1'b0;
        if (armed) begin
            record(CLEAR, clocks, BY_RESET);
            enter(CLEAR, at);
            #0.001;
            check(decode(reset, gate, hold) == CLEAR,
                  $sformatf("outputs not at CLEAR values as rst_n fell: reset %b gate %b hold %b", reset, gate, hold));
        end
    end

    // outputs move only at a clock edge or as rst_n falls
    always @(gate or hold or reset)
        if (armed && $realtime != last_edge && $realtime != last_reset)
            fail($sformatf("output change away from a clock edge: reset %b gate %b hold %b", reset, gate, hold));

    // waiting

    task automatic wait_entry(input phase_t target, input int limit, input string name, output bit ok);
        int previous;
        previous = entries[target];
        ok = 1'b0;
        for (int n = 0; n < limit && !ok; n++) begin
            @(posedge clk);
            #2;
            ok = entries[target] != previous;
        end
        if (!ok)
            fail($sformatf("%s: no %s within %0d clocks", name, phase_name(target), limit));
    endtask

    task automatic wait_exit(input phase_t from, input int limit, input string name, output bit ok);
        ok = phase != from;
        for (int n = 0; n < limit && !ok; n++) begin
            @(posedge clk);
            #2;
            ok = phase != from;
        end
        if (!ok)
            fail($sformatf("%s: still in %s after %0d clocks", name, phase_name(from), limit));
    endtask

    task automatic quiet();
        if ($realtime < last_pulse + QUIET)
            #(last_pulse + QUIET - $realtime);
    endtask

    // returns 2 ns after a clock edge at least the given number of clocks into TRACK
    task automatic into_track(input int need, input string name, output bit ok);
        ok = 1'b0;
        for (int n = 0; n < 2000 && !ok; n++) begin
            @(posedge clk);
            #2;
            ok = phase == TRACK && clocks >= need;
        end
        if (!ok)
            fail($sformatf("%s: TRACK not reached", name));
    endtask

    // one hold

    real calibration = -1.0;
    real held_low, held_high;

    task automatic check_hold(input string name, input real peak, input int expected, input bit value, input real bound,
                              output real first_value);
        real     low, high, worst;
        int      index, latency;
        bit      ok;

        latency = exit_latency;
        check(latency == SYNC_CLOCKS + 1,
              $sformatf("%s: hold rose %0d clock edges after pk, not %0d", name, latency, SYNC_CLOCKS + 1));

        first_value = vout;
        low = vout;
        high = vout;
        while (phase == HOLD && hold) begin
            if (vout < low)
                low = vout;
            if (vout > high)
                high = vout;
            @(posedge clk);
            #2;
        end
        held_low = low;
        held_high = high;
        ok = phase != HOLD;
        if (!ok)
            fail($sformatf("%s: hold fell without a CLEAR", name));

        index = last_visit(HOLD);
        check(index >= 0 && visit_clocks[index] == expected && visit_next[index] == CLEAR,
              $sformatf("%s: hold lasted %0d clocks, expected %0d", name, index >= 0 ? visit_clocks[index] : -1, expected));

        if (value) begin
            worst = (high - peak > peak - low) ? high - peak : low - peak;
            check(worst <= bound && worst >= -bound,
                  $sformatf("%s: held output %.5f to %.5f V against a peak of %.5f V, bound %.1f mV",
                            name, low, high, peak, bound * 1000.0));
            $display("%s: hold %0d clocks, pk to hold %0d clocks, held %.5f V, pedestal %+.2f mV, worst %+.2f mV over the hold",
                     name, expected, latency, first_value, (first_value - peak) * 1000.0, worst * 1000.0);
        end else begin
            $display("%s: hold %0d clocks, pk to hold %0d clocks", name, index >= 0 ? visit_clocks[index] : -1, latency);
        end
    endtask

    // a pulse 40 clocks or more into TRACK, held
    task automatic held_cycle(input string name, input real amplitude, input int expected);
        bit      ok;
        realtime start;
        real     first_value;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        start = $realtime - 2.0 + LAUNCH;
        launch(amplitude, start);
        wait_entry(HOLD, 60, name, ok);
        if (!ok)
            return;
        if (amplitude > 0.29 && amplitude < 0.31 && calibration < 0.0)
            calibration = pk_rise - start;
        check_hold(name, BASELINE + amplitude, expected, !test, HELD_BOUND, first_value);
    endtask

    // power-up

    task automatic power_up();
        bit ok;
        int index;
        #380 rst_n = 1'b1;
        wait_entry(SETTLE, 20, "power-up", ok);
        wait_entry(TRACK, 40, "power-up", ok);
        index = last_visit(CLEAR);
        check(ok && index >= 0 && visit_clocks[index] == CLEAR_CLOCKS && visit_clocks[index + 1] == SETTLE_CLOCKS,
              "power-up: CLEAR and SETTLE after the release");
    endtask

    // pulses that start while the channel is reset

    task automatic reset_pulse(input string name, input phase_t during, input int clocks_in, input real amplitude);
        bit      ok;
        int      holds, first, discards, timeouts;
        realtime start;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        launch(0.3, $realtime - 2.0 + LAUNCH);
        wait_entry(during, 200, name, ok);
        if (!ok)
            return;
        start = entry_time + clocks_in * PERIOD + LAUNCH;
        launch(amplitude, start);
        holds = entries[HOLD];
        first = visit_phase.size();
        #(start + QUIET - $realtime);

        discards = 0;
        timeouts = 0;
        for (int i = first; i < visit_phase.size(); i++) begin
            if (visit_cause[i] == BY_DISCARD)
                discards++;
            if (visit_cause[i] == BY_TIMEOUT)
                timeouts++;
        end
        check(entries[HOLD] == holds, $sformatf("%s: %0d holds from a pulse that began in %s", name,
                                                entries[HOLD] - holds, phase_name(during)));
        $display("%s: holds 0, discards %0d, stop time-outs %0d", name, discards, timeouts);
    endtask

    // discard window

    task automatic window(input string name, input int seen_clock);
        bit      ok;
        int      shift, index, placed;
        realtime track_start;
        phase_t  expected;
        string   outcome;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        launch(0.3, $realtime - 2.0 + LAUNCH);
        wait_entry(SETTLE, 200, name, ok);
        if (!ok)
            return;

        // the pulse starts as far after an edge as in the calibration, so pk rises at the same phase of its clock
        track_start = entry_time + SETTLE_CLOCKS * PERIOD;
        shift = seen_clock - SYNC_CLOCKS - 1 - $rtoi($floor((calibration + LAUNCH) / PERIOD));
        launch(0.3, track_start + shift * PERIOD + LAUNCH);
        wait_entry(TRACK, SETTLE_CLOCKS + 2, name, ok);
        if (!ok)
            return;
        wait_exit(TRACK, 60, name, ok);
        if (!ok)
            return;

        // pk leaves the synchroniser two clocks after it rises at the pin
        placed = $rtoi($floor((pk_rise - track_start) / PERIOD)) + 1 + SYNC_CLOCKS;
        check(placed == seen_clock, $sformatf("%s: pk reached the sequencer in TRACK clock %0d", name, placed));
        expected = (seen_clock <= DISCARD_CLOCKS) ? CLEAR : HOLD;
        index = last_visit(TRACK);
        check(phase == expected && visit_clocks[index] == seen_clock && exit_latency == SYNC_CLOCKS + 1,
              $sformatf("%s: TRACK ended after %0d clocks in %s, %0d edges after pk, expected %s", name,
                        visit_clocks[index], phase_name(phase), exit_latency, phase_name(expected)));
        outcome = "discarded";
        if (phase == HOLD)
            outcome = "held";
        $display("%s: pk seen in TRACK clock %0d, %s", name, placed, outcome);
    endtask

    // stop time-out, forced

    task automatic forced_stop_run(input string name, input int length);
        bit      ok, model_quiet;
        int      index;
        realtime rise;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        #18 forced_stop = 1'b1;
        rise = $realtime;
        model_quiet = 1'b1;
        for (int n = 0; n < length; n++) begin
            @(posedge clk);
            model_quiet &= !model_stop && !model_pk;
        end
        #20 forced_stop = 1'b0;
        check(model_quiet, $sformatf("%s: the channel raised stop or pk during the forced stop", name));

        if (length >= STOP_CLOCKS) begin
            wait_exit(TRACK, 10, name, ok);
            index = last_visit(TRACK);
            check(ok && phase == CLEAR && visit_cause[index] == BY_TIMEOUT &&
                  $rtoi($ceil((entry_time - rise) / PERIOD)) == STOP_CLOCKS + SYNC_CLOCKS,
                  $sformatf("%s: TRACK left %0d clocks after stop rose, into %s", name,
                            $rtoi($ceil((entry_time - rise) / PERIOD)), phase_name(phase)));
            $display("%s: CLEAR %0d clocks after the forced stop rose", name, $rtoi($ceil((entry_time - rise) / PERIOD)));
        end else begin
            repeat (3 * STOP_CLOCKS / 2) @(posedge clk);
            #2;
            check(phase == TRACK, $sformatf("%s: TRACK left after a stop of %0d clocks", name, length));
            $display("%s: still in TRACK %0d clocks after the forced stop fell", name, 3 * STOP_CLOCKS / 2);
            held_cycle({name, ", next pulse"}, 0.1, HOLD_CLOCKS);
        end
    endtask

    // stop time-out from the channel: a baseline falling faster than the hold node can

    task automatic falling_baseline(input string name);
        bit      ok;
        int      first, holds, index, timeouts, discards;
        realtime settled;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        launch(0.3, $realtime - 2.0 + LAUNCH);
        wait_entry(CLEAR, 200, name, ok);
        if (!ok)
            return;

        // the step is made while the gate looks at vss
        baseline_offset = 0.1;
        wait_entry(TRACK, 50, name, ok);
        if (!ok)
            return;
        repeat (10) @(posedge clk);
        first = visit_phase.size();
        holds = entries[HOLD];
        settled = $realtime + 20.0e3 + QUIET;
        fork
            ramp_baseline(0.0, 0.005);
        join_none
        wait_exit(TRACK, 200, name, ok);
        index = last_visit(TRACK);
        check(ok && phase == CLEAR && visit_cause[index] == BY_TIMEOUT,
              $sformatf("%s: TRACK ended in %s, not by the stop time-out", name, phase_name(phase)));
        #(settled - $realtime);

        timeouts = 0;
        discards = 0;
        for (int i = first; i < visit_phase.size(); i++) begin
            if (visit_cause[i] == BY_TIMEOUT)
                timeouts++;
            if (visit_cause[i] == BY_DISCARD)
                discards++;
        end
        check(entries[HOLD] == holds, $sformatf("%s: %0d holds while the baseline fell", name, entries[HOLD] - holds));
        $display("%s: holds 0, discards %0d, stop time-outs %0d", name, discards, timeouts);
    endtask

    // pile-up

    task automatic pileup(input string name);
        bit      ok;
        int      index, holds;
        realtime start;
        real     first_value;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        launch(0.3, $realtime - 2.0 + LAUNCH);
        wait_entry(HOLD, 60, name, ok);
        if (!ok)
            return;
        start = entry_time + 5.0e3;
        launch(0.7, start);
        check_hold(name, BASELINE + 0.3, HOLD_CLOCKS, 1'b1, HELD_BOUND, first_value);
        check(held_high - first_value < PILEUP_BOUND && first_value - held_low < PILEUP_BOUND,
              $sformatf("%s: held output moved by %+.3f to %+.3f mV", name, (held_low - first_value) * 1000.0,
                        (held_high - first_value) * 1000.0));
        $display("%s: held output moved by %+.3f to %+.3f mV over the hold", name, (held_low - first_value) * 1000.0,
                 (held_high - first_value) * 1000.0);
        holds = entries[HOLD];

        wait_entry(TRACK, CLEAR_CLOCKS + SETTLE_CLOCKS + 2, name, ok);
        index = last_visit(CLEAR);
        check(ok && visit_clocks[index] == CLEAR_CLOCKS && visit_phase[index + 1] == SETTLE &&
              visit_clocks[index + 1] == SETTLE_CLOCKS,
              $sformatf("%s: no full CLEAR and SETTLE after the hold", name));
        #(start + QUIET - $realtime);
        check(entries[HOLD] == holds, $sformatf("%s: the 700 mV pulse gave a hold", name));
    endtask

    // reset test

    task automatic reset_point(input string name, input phase_t target, input bit tester, input int clocks_in,
                               input real offset, input real low);
        bit      ok;
        int      index;
        realtime at;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        test = tester;
        count = 16'd300;
        launch(0.3, $realtime - 2.0 + LAUNCH);
        if (target == TRACK) begin
            wait_entry(CLEAR, 200 + hold_clocks(), name, ok);
            if (ok)
                wait_entry(TRACK, CLEAR_CLOCKS + SETTLE_CLOCKS + 2, name, ok);
        end else begin
            wait_entry(target, 200 + hold_clocks(), name, ok);
        end
        if (!ok)
            return;

        at = entry_time + clocks_in * PERIOD + offset;
        #(at - $realtime) rst_n = 1'b0;
        #(low) rst_n = 1'b1;
        test = 1'b0;
        count = 16'd0;

        wait_entry(SETTLE, CLEAR_CLOCKS + 2, name, ok);
        if (ok)
            wait_entry(TRACK, SETTLE_CLOCKS + 2, name, ok);
        index = last_visit(CLEAR);
        check(ok && index >= 0 && visit_start[index] == at && visit_clocks[index] == CLEAR_CLOCKS &&
              visit_clocks[index + 1] == SETTLE_CLOCKS,
              $sformatf("%s: no full CLEAR and SETTLE after the release", name));
        if (ok && index >= 0)
            $display("%s: rst_n fell at %s clock count %0d, then CLEAR %0d and SETTLE %0d clocks", name,
                     phase_name(phase_t'(visit_phase[index - 1])), visit_clocks[index - 1], visit_clocks[index],
                     visit_clocks[index + 1]);
    endtask

    task automatic reset_state(input phase_t target, input bit tester, input int length);
        string name;
        if (tester)
            name = "reset in tester HOLD";
        else
            name = {"reset in ", phase_name(target)};
        reset_point($sformatf("%s, clock 1 + 37 ns", name), target, tester, 1, 37.0, 13.0);
        reset_point($sformatf("%s, clock %0d edge", name, length / 2), target, tester, length / 2, 0.0, 260.0);
        reset_point($sformatf("%s, clock %0d + 73 ns", name, length - 1), target, tester, length - 1, 73.0, 1210.0);
        reset_point($sformatf("%s, clock %0d edge", name, length), target, tester, length, 0.0, 450.0);
    endtask

    // pk already in the synchroniser as rst_n falls
    task automatic reset_after_pk(input string name);
        bit      ok;
        int      holds, index;
        realtime at;

        quiet();
        into_track(40, name, ok);
        if (!ok)
            return;
        launch(0.3, $realtime - 2.0 + LAUNCH);
        holds = entries[HOLD];
        ok = 1'b0;
        for (int n = 0; n < 60 && !ok; n++) begin
            @(posedge clk);
            ok = pk;
        end
        if (!ok) begin
            fail($sformatf("%s: no pk", name));
            return;
        end
        #37 rst_n = 1'b0;
        at = $realtime;
        #260 rst_n = 1'b1;
        wait_entry(SETTLE, CLEAR_CLOCKS + 2, name, ok);
        if (ok)
            wait_entry(TRACK, SETTLE_CLOCKS + 2, name, ok);
        index = last_visit(CLEAR);
        check(ok && entries[HOLD] == holds && visit_start[index] == at &&
              visit_clocks[index] == CLEAR_CLOCKS && visit_clocks[index + 1] == SETTLE_CLOCKS,
              $sformatf("%s: hold raised, or no full CLEAR and SETTLE after the release", name));
    endtask

    // tester mode

    task automatic tester(input int hold_count);
        string name;
        name = $sformatf("tester count %0d", hold_count);
        quiet();
        test = 1'b1;
        count = 16'(hold_count);
        held_cycle(name, 0.3, hold_count > HOLD_CLOCKS ? hold_count : HOLD_CLOCKS);
        test = 1'b0;
        count = 16'd0;
    endtask

    // cases

    initial begin
        string params;
        if (!$value$plusargs("medhold_params=%s", params))
            params = "(none)";
        $display("sequencer around the real-number model, parameters %s", params);

        power_up();

        held_cycle("normal 10 mV", 0.01, HOLD_CLOCKS);
        held_cycle("normal 30 mV", 0.03, HOLD_CLOCKS);
        held_cycle("normal 100 mV", 0.1, HOLD_CLOCKS);
        held_cycle("normal 300 mV", 0.3, HOLD_CLOCKS);
        held_cycle("normal 700 mV", 0.7, HOLD_CLOCKS);
        count = 16'd300;
        held_cycle("normal 300 mV, count 300", 0.3, HOLD_CLOCKS);
        count = 16'd0;

        reset_pulse("300 mV 5 clocks into CLEAR", CLEAR, 5, 0.3);
        reset_pulse("300 mV 10 clocks into SETTLE", SETTLE, 10, 0.3);
        reset_pulse("300 mV 15 clocks into SETTLE", SETTLE, 15, 0.3);

        window("discard window, clock 19", 19);
        window("discard window, clock 20", 20);
        window("discard window, clock 21", 21);

        forced_stop_run("stop forced by the bench for 99 clocks", STOP_CLOCKS - 1);
        forced_stop_run("stop forced by the bench for 100 clocks", STOP_CLOCKS);
        falling_baseline("baseline falling at 5 mV/us");

        pileup("pile-up, 700 mV 5 us into a 300 mV hold");

        reset_state(CLEAR, 1'b0, CLEAR_CLOCKS);
        reset_state(SETTLE, 1'b0, SETTLE_CLOCKS);
        reset_state(TRACK, 1'b0, 2 * DISCARD_CLOCKS);
        reset_after_pk("reset in TRACK with pk in the synchroniser");
        reset_state(HOLD, 1'b0, HOLD_CLOCKS);
        reset_state(HOLD, 1'b1, 300);

        tester(0);
        tester(1);
        tester(100);
        tester(300);
        tester(65535);

        finish();
    end

    task automatic finish();
        checks++;
        if (unknowns > 0)
            $display("%0d unknown outputs seen", unknowns);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(WATCHDOG);
        fail("watchdog: the cases did not end");
        finish();
    end

endmodule
