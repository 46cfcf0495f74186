`timescale 1ns / 1fs

module decoder_tb;

    localparam real CLOCK = 3.90625;         // ns
    localparam int  FRAME = 32000;
    localparam int  FULL = 8191;
    localparam real LIMIT_CYCLE = 111.37;    // clocks, 2.3 MHz at zero input
    localparam int  LATENCY = 128;           // clocks from an event to its code, at most
    localparam int  DETAILS = 8;             // miss lines printed a case

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        edge_mod = 1'b0;
    wire         mod;
    logic [12:0] code;
    logic        valid, over;

    // drivers of mod
    // The model runs from time zero with its own stimulus, so its case comes first.
    logic use_model = 1'b0;
    wire  model_mod;

    cowrie_model model (.mod(model_mod));

    assign mod = use_model ? model_mod : edge_mod;

    cowrie_decoder dut (.clk, .rst_n, .mod, .code, .valid, .over);

    always #(CLOCK / 2) clk = ~clk;

    // case record
    string  case_name = "";
    int     checks, failures, unknowns, details;
    longint cycle = 0;

    task automatic check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            if (details < DETAILS) $display("  miss %s: %s", case_name, what);
            details++;
        end
    endtask

    task automatic require(string what, int seen, int least, int most);
        check(seen >= least && seen <= most,
              $sformatf("%s: %0d, expected %0d to %0d", what, seen, least, most));
    endtask

    // situations met by the reference in the running case
    int seen_timeout_high, seen_timeout_low, seen_dropped, seen_partial;
    int seen_meet_stalled, seen_meet_open, seen_meet_free;
    int seen_corrected, seen_saturated, seen_plain_codes, seen_reset_open;

    task automatic clear_seen();
        {seen_timeout_high, seen_timeout_low, seen_dropped, seen_partial} = '0;
        {seen_meet_stalled, seen_meet_open, seen_meet_free} = '0;
        {seen_corrected, seen_saturated, seen_plain_codes, seen_reset_open} = '0;
    endtask

    // reference
    // It samples mod through two flops of its own and takes a rising edge where the later
    // sample is high and the earlier low. After reset, samples count as high until mod has
    // been sampled twice, so a modulator that is high at the release gives no edge.
    logic [1:0] ref_reset = '0;
    logic       ref_running = 1'b0;
    logic       ref_meta, ref_sync, ref_last;
    longint     ref_clock, ref_armed_at;
    bit         ref_armed, ref_open, ref_stalled, ref_partial;
    int         ref_high, ref_total, ref_open_delay;

    // last three results, oldest first
    bit slot_valid[3], slot_over[3];
    int slot_duty[3], slot_open_delay[3], slot_close_delay[3];

    int     expect_code[$];
    bit     expect_over[$];
    longint expect_due[$];

    bit counts_due;
    int counts_high, counts_total, counts_delay;

    // round(8192 high / total), halves up, at most 8191
    function automatic int duty_code(int high, int total);
        longint rounded;
        rounded = (2 * 8192 * longint'(high) + total) / (2 * longint'(total));
        return rounded > FULL ? FULL : int'(rounded);
    endfunction

    // The code moves against the slope of its neighbours by
    // round((D_open + D_close) * |newer - older| / 128000), where 128000 is 4 * FRAME, and
    // is then limited to 0 and 8191. The magnitude is rounded half up, so halves go away
    // from zero.
    function automatic int aligned(int duty, int open_delay, int close_delay, int older, int newer);
        longint slope, size, correction, moved;
        slope      = newer - older;
        size       = slope < 0 ? -slope : slope;
        correction = (2 * longint'(open_delay + close_delay) * size + 4 * FRAME) / (8 * FRAME);
        moved      = slope < 0 ? duty + correction : duty - correction;
        if (correction != 0) seen_corrected++;
        if (moved < 0 || moved > FULL) seen_saturated++;
        if (moved < 0) return 0;
        if (moved > FULL) return FULL;
        return int'(moved);
    endfunction

    task automatic expect_result(int value, bit flag);
        expect_code.push_back(value);
        expect_over.push_back(flag);
        expect_due.push_back(cycle + LATENCY);
        if (!flag) seen_plain_codes++;
    endtask

    // A result leaves once the next one is known. It is corrected only when it and both
    // neighbours are counted windows without OVER.
    task automatic push_result(int duty, bit flag, int open_delay, int close_delay);
        for (int slot = 0; slot < 2; slot++) begin
            slot_valid[slot]       = slot_valid[slot + 1];
            slot_over[slot]        = slot_over[slot + 1];
            slot_duty[slot]        = slot_duty[slot + 1];
            slot_open_delay[slot]  = slot_open_delay[slot + 1];
            slot_close_delay[slot] = slot_close_delay[slot + 1];
        end
        slot_valid[2]       = 1'b1;
        slot_over[2]        = flag;
        slot_duty[2]        = duty;
        slot_open_delay[2]  = open_delay;
        slot_close_delay[2] = close_delay;

        if (slot_valid[1]) begin
            if (slot_over[1] || !slot_valid[0] || slot_over[0] || slot_over[2])
                expect_result(slot_duty[1], slot_over[1]);
            else
                expect_result(aligned(slot_duty[1], slot_open_delay[1], slot_close_delay[1],
                                      slot_duty[0], slot_duty[2]), 1'b0);
        end
    endtask

    // One clock of the reference. A tick comes every FRAME clocks from the first clock
    // after the release. A tick that finds an older tick armed is a time-out, whose frame
    // gives OVER with 0 or 8191 by the sample before this clock, and the open window is
    // dropped. A rising edge takes the armed tick, or the tick of its own clock with a
    // delay of zero, and closes the open window and opens the next. A window opened by an
    // edge after a time-out, in a later clock, is partial and closes with OVER.
    bit rise, tick, timeout, take;
    int delay;

    task reference_clock;
        rise    = ref_sync && !ref_last;
        tick    = ref_clock % FRAME == 0;
        timeout = tick && ref_armed;
        take    = rise && (ref_armed || tick);

        if (timeout) begin
            if (ref_last) seen_timeout_high++;
            else          seen_timeout_low++;
            if (ref_open) seen_dropped++;
            if (rise && ref_stalled) seen_meet_stalled++;
            if (rise && ref_open)    seen_meet_open++;
            push_result(ref_last ? FULL : 0, 1'b1, 0, 0);
            ref_open    = 1'b0;
            ref_stalled = 1'b1;
        end else if (tick && rise) begin
            seen_meet_free++;
        end

        if (tick) begin
            ref_armed    = 1'b1;
            ref_armed_at = ref_clock;
        end

        if (take) begin
            delay = int'(ref_clock - ref_armed_at);
            if (ref_open) begin
                if (ref_partial) seen_partial++;
                push_result(duty_code(ref_high, ref_total), ref_partial, ref_open_delay, delay);
                counts_due   = 1'b1;
                counts_high  = ref_high;
                counts_total = ref_total;
                counts_delay = delay;
            end
            ref_open       = 1'b1;
            ref_partial    = ref_stalled && !tick;
            ref_stalled    = 1'b0;
            ref_armed      = 1'b0;
            ref_open_delay = delay;
            ref_high       = 0;
            ref_total      = 0;
        end

        if (ref_open) begin
            ref_total++;
            ref_high += ref_sync;
        end
    endtask

    task automatic clear_reference();
        ref_armed   = 1'b0;
        ref_open    = 1'b0;
        ref_stalled = 1'b0;
        ref_partial = 1'b0;
        for (int slot = 0; slot < 3; slot++) slot_valid[slot] = 1'b0;
    endtask

    // counts of the last closed window, read from the decoder a clock after it latched them
    task compare_counts;
        counts_due = 1'b0;
        check(dut.n_high == counts_high,
              $sformatf("clock %0d: N_high %0d, expected %0d", ref_clock, dut.n_high, counts_high));
        check(dut.n_total == counts_total,
              $sformatf("clock %0d: N_total %0d, expected %0d", ref_clock, dut.n_total, counts_total));
        check(dut.delay == counts_delay,
              $sformatf("clock %0d: D %0d, expected %0d", ref_clock, dut.delay, counts_delay));
    endtask

    // outputs
    logic   reset_seen = 1'b0;
    logic   awaiting_code = 1'b0;
    longint released_at;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge rst_n) begin
        released_at   = cycle;
        awaiting_code = 1'b1;
    end

    logic [14:0] outputs;

    task count_unknowns;
        outputs = {code, valid, over};
        for (int index = 0; index < 15; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknowns++;
    endtask

    // codes overdue by now never came
    task drop_overdue;
        while (expect_due.size() > 0 && expect_due[0] < cycle) begin
            check(1'b0, $sformatf("code %0d OVER %0d never came", expect_code[0], expect_over[0]));
            void'(expect_code.pop_front());
            void'(expect_over.pop_front());
            void'(expect_due.pop_front());
        end
    endtask

    task take_code;
        if (awaiting_code) begin
            check(cycle - released_at <= 4 * FRAME,
                  $sformatf("first code %0d clocks after the release", cycle - released_at));
            awaiting_code = 1'b0;
        end
        drop_overdue;
        if (expect_code.size() == 0) begin
            check(1'b0, $sformatf("clock %0d: code %0d OVER %0d, none expected", ref_clock, code, over));
        end else begin
            check(code === expect_code[0],
                  $sformatf("clock %0d: code %0d, expected %0d", ref_clock, code, expect_code[0]));
            check(over === expect_over[0],
                  $sformatf("clock %0d: OVER %0d, expected %0d", ref_clock, over, expect_over[0]));
            void'(expect_code.pop_front());
            void'(expect_over.pop_front());
            void'(expect_due.pop_front());
        end
    endtask

    // Reset loses whatever the decoder had not yet given out, so anything still expected
    // then counts as a miss. The reference takes reset at the clock edge, which is where an
    // asynchronous reset shows in the decoder's results too.
    task reset_reference;
        if (ref_running && ref_open) seen_reset_open++;
        ref_reset   = '0;
        ref_running = 1'b0;
        if (counts_due) check(1'b0, "window counts lost to reset");
        counts_due = 1'b0;
        while (expect_code.size() > 0) begin
            check(1'b0, $sformatf("code %0d lost to reset", expect_code.pop_front()));
            void'(expect_over.pop_front());
            void'(expect_due.pop_front());
        end
        clear_reference();
    endtask

    // Only a clock with a tick or a rising edge needs the whole step of the reference.
    always @(posedge clk) begin
        cycle++;
        if (reset_seen && ^{code, valid, over} === 1'bx) count_unknowns;
        if (valid === 1'b1) take_code;

        if (!rst_n) begin
            reset_reference;
        end else begin
            if (ref_running) begin
                if (counts_due) compare_counts;
                if (ref_clock % FRAME == 0 || ref_sync && !ref_last) begin
                    reference_clock;
                end else if (ref_open) begin
                    ref_total++;
                    ref_high += ref_sync;
                end
                {ref_meta, ref_sync, ref_last} = {mod, ref_meta, ref_sync};
                ref_clock++;
            end else begin
                {ref_meta, ref_sync, ref_last} = 3'b111;
                ref_clock = 0;
            end
            ref_reset   = {ref_reset[0], 1'b1};
            ref_running = ref_reset[1];
        end
    end

    // edge lists
    // Times are in clocks from the case's origin, which lies two clocks before the first
    // tick, so an edge between k and k + 1 is first seen by the decoder in the clock of
    // tick 0 plus k. Tick n is met by an edge at n * FRAME + 0.5.
    real    edge_time[$], reset_time[$];
    bit     edge_level[$], reset_level[$];
    real    cursor;
    bit     list_level, list_in_order;
    real    origin;
    integer seed = 1;

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // period of an ideal modulator at this duty cycle, from the zero-input limit cycle
    function automatic real modulator_period(real duty);
        real input_level;
        input_level = 2.0 * duty - 1.0;
        return LIMIT_CYCLE / (1.0 - input_level * input_level);
    endfunction

    task automatic add_edge(real at, bit level);
        if (edge_time.size() > 0 && at <= edge_time[$]) list_in_order = 1'b0;
        edge_time.push_back(at);
        edge_level.push_back(level);
        list_level = level;
    endtask

    // whole periods from the rising edge at the cursor while it lies before finish; a wave
    // that starts from high falls first
    task automatic square(real duty, real period, real finish, real jitter);
        if (list_level) add_edge(cursor - (1.0 - duty) * period, 1'b0);
        while (cursor < finish) begin
            add_edge(cursor + uniform(-jitter, jitter), 1'b1);
            add_edge(cursor + duty * period + uniform(-jitter, jitter), 1'b0);
            cursor += period;
        end
    endtask

    // mod held from the cursor, and the next rising edge at finish
    task automatic stall(bit level, real finish);
        if (level != list_level) add_edge(cursor, level);
        cursor = finish;
    endtask

    task automatic pulse_reset(real at, real clocks);
        reset_time.push_back(at);
        reset_level.push_back(1'b0);
        reset_time.push_back(at + clocks);
        reset_level.push_back(1'b1);
    endtask

    task automatic drive_edges();
        for (int index = 0; index < edge_time.size(); index++) begin
            if (origin + edge_time[index] * CLOCK > $realtime)
                #(origin + edge_time[index] * CLOCK - $realtime);
            edge_mod <= edge_level[index];
        end
    endtask

    task automatic drive_resets();
        for (int index = 0; index < reset_time.size(); index++) begin
            if (origin + reset_time[index] * CLOCK > $realtime)
                #(origin + reset_time[index] * CLOCK - $realtime);
            rst_n <= reset_level[index];
        end
    endtask

    // cases
    task automatic begin_case(string name, bit level, real first_rise);
        case_name = name;
        checks    = 0;
        failures  = 0;
        unknowns  = 0;
        details   = 0;
        edge_time.delete();
        edge_level.delete();
        reset_time.delete();
        reset_level.delete();
        cursor        = first_rise;
        list_level    = level;
        list_in_order = 1'b1;
        edge_mod <= level;
    endtask

    // Reset is asserted a quarter clock after a falling clock edge and released on one, and
    // the origin is set from the release. The run ends LATENCY clocks after finish.
    task automatic run_case(real finish);
        @(negedge clk);
        #(CLOCK / 4) rst_n <= 1'b0;
        repeat (8) @(negedge clk);
        rst_n  <= 1'b1;
        origin = $realtime - CLOCK / 2;
        clear_seen();
        check(list_in_order && (edge_time.size() == 0 || edge_time[$] < finish),
              "edge list out of order or past the end");
        fork
            drive_edges();
            drive_resets();
        join_none
        #(origin + finish * CLOCK - $realtime);
        repeat (LATENCY + 8) @(posedge clk);
    endtask

    task automatic end_case();
        while (expect_code.size() > 0) begin
            check(1'b0, $sformatf("code %0d OVER %0d never came", expect_code.pop_front(),
                                  expect_over.pop_front()));
            void'(expect_due.pop_front());
        end
        if (awaiting_code) check(1'b0, "no code after the last release");
        $display("case %s: %0d checks, %0d failures, %0d unknown outputs", case_name, checks,
                 failures, unknowns);
    endtask

    // Every case but the reset case ends half a frame after a tick, and its last wave stops
    // a quarter frame after that tick, so that the window open at the tick still closes.
    function automatic real last_wave(int tick);
        return tick * FRAME + 8000.0;
    endfunction

    function automatic real case_end(int tick);
        return tick * FRAME + 16000.0;
    endfunction

    // mod held from before the release, time-outs from tick 1, and the first rising edge at
    // exit
    task automatic stall_exit(string name, bit level, real exit, real duty);
        begin_case(name, level, exit);
        square(duty, modulator_period(duty), last_wave(5), 0.0);
        run_case(case_end(5));
    endtask

    real period, duty;

    initial begin
        // the real-number modulator at +50%, with 300 us at +110% from 400 us
        begin_case("model_over_range", 1'b0, 0.0);
        use_model = 1'b1;
        run_case(case_end(11));
        use_model = 1'b0;
        require("time-outs at 8191", seen_timeout_high, 1, 3);
        require("partial windows", seen_partial, 1, 1);
        require("codes without OVER", seen_plain_codes, 5, 100);
        end_case();

        // steps near full scale
        begin_case("steps_95_to_5", 1'b0, 1000.3);
        square(0.95, modulator_period(0.95), 3 * FRAME, 0.0);
        square(0.05, modulator_period(0.05), 6 * FRAME, 0.0);
        square(0.95, modulator_period(0.95), last_wave(9), 0.0);
        run_case(case_end(9));
        require("corrected codes", seen_corrected, 2, 100);
        end_case();

        begin_case("steps_995_to_005", 1'b0, 2100.7);
        square(0.995, modulator_period(0.995), 3 * FRAME, 0.0);
        square(0.005, modulator_period(0.005), 6 * FRAME, 0.0);
        square(0.995, modulator_period(0.995), last_wave(9), 0.0);
        run_case(case_end(9));
        require("codes limited at 0 or 8191", seen_saturated, 2, 100);
        end_case();

        begin_case("step_98_to_zero", 1'b0, 1500.6);
        square(0.99, modulator_period(0.99), 3 * FRAME, 0.0);
        square(0.5, modulator_period(0.5), last_wave(6), 0.0);
        run_case(case_end(6));
        require("codes limited at 0 or 8191", seen_saturated, 1, 100);
        end_case();

        // over-range
        begin_case("over_range", 1'b0, 1210.4);
        square(0.75, modulator_period(0.75), 2 * FRAME, 0.0);
        stall(1'b1, 6 * FRAME + 10000.4);
        square(0.75, modulator_period(0.75), last_wave(10), 0.0);
        run_case(case_end(10));
        require("time-outs at 8191", seen_timeout_high, 3, 3);
        require("dropped windows", seen_dropped, 1, 1);
        require("partial windows", seen_partial, 1, 1);
        require("codes without OVER", seen_plain_codes, 4, 4);
        end_case();

        // edge and tick in one clock with an older tick armed
        begin_case("meet_after_timeout", 1'b0, 3 * FRAME + 0.5);
        square(0.3, modulator_period(0.3), last_wave(6), 0.0);
        run_case(case_end(6));
        require("time-outs at 0", seen_timeout_low, 3, 3);
        require("edges on a tick after a time-out", seen_meet_stalled, 1, 1);
        require("partial windows", seen_partial, 0, 0);
        end_case();

        begin_case("meet_with_window_open", 1'b0, 1400.2);
        period = modulator_period(0.6);
        square(0.6, period, 2 * FRAME + 5000, 0.0);
        stall(1'b1, 4 * FRAME + 0.5);
        square(0.6, period, last_wave(7), 0.0);
        run_case(case_end(7));
        require("edges on a tick with a window open", seen_meet_open, 1, 1);
        require("dropped windows", seen_dropped, 1, 1);
        require("partial windows", seen_partial, 0, 0);
        end_case();

        begin_case("review_stall_then_70", 1'b1, 3 * FRAME + 0.5);
        square(0.7, LIMIT_CYCLE, last_wave(6), 0.0);
        run_case(case_end(6));
        require("edges on a tick after a time-out", seen_meet_stalled, 1, 1);
        require("partial windows", seen_partial, 0, 0);
        end_case();

        // first windows after a time-out, by the phase of the first edge against tick 2
        period = modulator_period(0.75);
        stall_exit("exit_period_before", 1'b1, 2 * FRAME + 0.5 - period, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_half_period_before", 1'b1, 2 * FRAME + 0.5 - period / 2, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_2_before", 1'b1, 2 * FRAME - 1.5, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_1_before", 1'b1, 2 * FRAME - 0.5, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_at_tick", 1'b1, 2 * FRAME + 0.5, 0.75);
        require("edges on a tick after a time-out", seen_meet_stalled, 1, 1);
        require("partial windows", seen_partial, 0, 0);
        end_case();
        stall_exit("exit_1_after", 1'b1, 2 * FRAME + 1.5, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_2_after", 1'b1, 2 * FRAME + 2.5, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_half_period_after", 1'b1, 2 * FRAME + 0.5 + period / 2, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_period_after", 1'b1, 2 * FRAME + 0.5 + period, 0.75);
        require("partial windows", seen_partial, 1, 1);
        end_case();
        stall_exit("exit_at_tick_from_low", 1'b0, 2 * FRAME + 0.5, 0.25);
        require("time-outs at 0", seen_timeout_low, 2, 2);
        require("edges on a tick after a time-out", seen_meet_stalled, 1, 1);
        end_case();

        // modulator periods of whole clocks
        begin_case("locked_128", 1'b0, 1024.5);
        square(0.25, 128.0, 2 * FRAME, 0.0);
        square(0.5, 128.0, 4 * FRAME, 0.0);
        square(0.75, 128.0, last_wave(6), 0.0);
        run_case(case_end(6));
        require("edges on a tick", seen_meet_free, 1, 100);
        end_case();

        begin_case("locked_142", 1'b0, 1000.5);
        square(0.3, 142.0, 2 * FRAME, 0.0);
        square(0.5, 142.0, 4 * FRAME, 0.0);
        square(0.7, 142.0, last_wave(6), 0.0);
        run_case(case_end(6));
        require("codes without OVER", seen_plain_codes, 5, 100);
        end_case();

        // reset in the middle of a window, 300 clocks long
        begin_case("reset_mid_window", 1'b0, 1300.8);
        square(0.6, LIMIT_CYCLE, 6 * FRAME, 0.0);
        pulse_reset(2 * FRAME + 16000.25, 300.25);
        run_case(6 * FRAME + 2000);
        require("resets with a window open", seen_reset_open, 1, 1);
        end_case();

        // ordinary operation
        for (int index = 1; index <= 4; index++) begin
            period = uniform(100.0, 400.0);
            duty   = uniform(0.05, 0.95);
            begin_case($sformatf("random_%0d", index), 1'b0, uniform(100.0, 400.0));
            square(duty, period, last_wave(5), 2.0);
            run_case(case_end(5));
            require("codes without OVER", seen_plain_codes, 4, 100);
            end_case();
        end

        $display("end of cases");
        $finish;
    end

endmodule
