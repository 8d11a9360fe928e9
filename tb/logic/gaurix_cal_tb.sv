`timescale 1ns / 1fs

module gaurix_cal_tb;

    localparam real REF_MHZ = 26.0;
    localparam real REF_PERIOD = 1000.0 / REF_MHZ;
    localparam int WINDOW = 16;
    localparam int SLOTS = 18;
    localparam int WINDOWS = 5;
    localparam int BYPASS_LEAD = 32;
    localparam int RANDOM_CASES = 200;
    localparam int unsigned SEED = 32'd915868;

    // rst_n is released just after a falling reference edge, so the two
    // synchroniser flops take the next two rising edges and the third rising
    // edge is the first cycle out of reset
    localparam int RELEASE_EDGES = 3;

    logic       clk_ref = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [8:0] target = '0;
    logic [7:0] settle = '0;
    logic [3:0] code;
    logic       done;
    logic       range_error;
    logic       fast_start;
    logic [9:0] count;
    logic       gate;

    gaurix_cal dut (
        .clk_ref     (clk_ref),
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .pd          (pd),
        .target      (target),
        .settle      (settle),
        .code        (code),
        .done        (done),
        .range_error (range_error),
        .fast_start  (fast_start),
        .count       (count),
        .gate        (gate)
    );

    // fixed-seed random numbers
    int unsigned random_state = SEED;

    function automatic int unsigned next_random();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state;
    endfunction

    function automatic real random_unit();
        return real'(next_random()) / 4294967296.0;
    endfunction

    function automatic int random_between(int low, int high);
        return low + int'(next_random() % 32'(high - low + 1));
    endfunction

    // reference clock, stopped at its level while ref_stopped is set
    longint ref_cycle = 0;
    real    ref_rise_time = 0.0;
    bit     ref_stopped = 1'b0;

    initial begin
        real next_edge;
        next_edge = 0.0;
        forever begin
            next_edge = next_edge + REF_PERIOD / 2.0;
            #(next_edge - $realtime);
            if (!ref_stopped) begin
                if (!clk_ref) begin
                    ref_cycle = ref_cycle + 1;
                    ref_rise_time = $realtime;
                end
                clk_ref = ~clk_ref;
            end
        end
    end

    // behavioural VCO, div_clk at half the frequency of the current code
    real band_file[16];
    real band[16];
    real shift[16];
    bit  measured[16];
    real phase_step = 0.0;
    bit  vco_on = 1'b0;
    bit  vco_held = 1'b0;

    function automatic real vco_mhz(logic [3:0] at);
        return band[at] + (measured[at] ? shift[at] : 0.0);
    endfunction

    initial begin
        real next_edge;
        wait (vco_on);
        next_edge = $realtime;
        forever begin
            next_edge = next_edge + 1000.0 / vco_mhz(code) + phase_step;
            phase_step = 0.0;
            #(next_edge - $realtime);
            // the converter holds div_clk low while the macro sleeps
            if (vco_held) begin
                div_clk = 1'b0;
                wait (!vco_held);
                next_edge = $realtime;
            end else begin
                div_clk = ~div_clk;
            end
        end
    end

    function automatic real expected_count(real mhz);
        return real'(WINDOW) * mhz / (2.0 * REF_MHZ);
    endfunction

    // band table
    task automatic read_band(string path);
        int    file;
        int    line_number;
        int    fields;
        int    at;
        real   mhz;
        string line;
        string word;
        string rest;
        bit    seen[16];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the band table %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            word = "";
            if ($sscanf(line, "%s", word) < 1 || word.len() == 0 || word.getc(0) == "#")
                continue;
            fields = $sscanf(line, "%d %f", at, mhz);
            if (fields == 2 && $sscanf(line, "%d %f %s", at, mhz, rest) == 3)
                fields = 3;
            if (fields != 2 || at < 0 || at > 15 || seen[at])
                $fatal(1, "band table %s line %0d is not a new code and a frequency: %s", path, line_number, line);
            if (!(mhz > 160.0 && mhz < 3000.0))
                $fatal(1, "band table %s line %0d: %f MHz is outside 160 to 3000 MHz", path, line_number, mhz);
            seen[at] = 1'b1;
            band_file[at] = mhz;
        end
        $fclose(file);
        foreach (seen[i])
            if (!seen[i])
                $fatal(1, "band table %s has no line for code %0d", path, i);
    endtask

    task automatic use_band_file();
        foreach (band[i]) begin
            band[i] = band_file[i];
            shift[i] = 0.0;
        end
    endtask

    // a table whose counts are exact integers, for ties and repeated counts
    task automatic use_counts(int counts[16]);
        foreach (band[i]) begin
            band[i] = real'(counts[i]) * 2.0 * REF_MHZ / real'(WINDOW);
            shift[i] = 0.0;
        end
    endtask

    // failures, once per check and case
    int    failures = 0;
    int    case_index = 0;
    string case_name = "";
    bit    failed[string];

    function automatic void fail(string check, string message);
        if (!failed.exists(check)) begin
            failed[check] = 1'b1;
            failures++;
            $display("fail: case %0d %s, %s: %s", case_index, case_name, check, message);
        end
    endfunction

    // reference model of the search
    bit     running = 1'b0;
    bit     sleeping = 1'b0;
    bit     searching = 1'b1;
    bit     restart_pending = 1'b0;
    longint release_cycle = 0;
    int     last_checked = -1;
    int     first_window;
    int     bypass_end;
    int     decided;
    int     trial_code[WINDOWS];
    int     trial_count[WINDOWS];
    real    window_mhz[WINDOWS];
    int     model_code = 8;
    int     model_count = 0;
    bit     model_done = 1'b0;
    bit     model_range = 1'b0;
    bit     model_calibrated = 1'b0;
    bit     pending_range = 1'b0;
    int     pair_low;
    int     pair_error[2];

    function automatic void model_phase();
        first_window = RELEASE_EDGES + int'(settle);
        bypass_end = RELEASE_EDGES + ((int'(settle) > BYPASS_LEAD) ? int'(settle) - BYPASS_LEAD : 0);
        model_done = 1'b0;
        last_checked = -1;
    endfunction

    function automatic void model_reset();
        model_code = 8;
        model_count = 0;
        model_done = 1'b0;
        model_range = 1'b0;
        model_calibrated = 1'b0;
    endfunction

    // A search from code 8. After a wake the code and count are held until the
    // first cycle out of the sleep, where they return to 8 and 0 as after reset.
    function automatic void model_start();
        model_phase();
        searching = 1'b1;
        restart_pending = 1'b1;
        decided = 0;
        trial_code[0] = 8;
        model_range = 1'b0;
        model_calibrated = 1'b0;
        foreach (measured[i])
            measured[i] = 1'b0;
    endfunction

    // a warm wake with a finished search keeps the code, and done returns at the first window's edge
    function automatic void model_keep();
        model_phase();
        searching = 1'b0;
    endfunction

    function automatic int distance(int measured_count);
        return (measured_count > int'(target)) ? measured_count - int'(target) : int'(target) - measured_count;
    endfunction

    // successive approximation from the top bit, keeping a trial bit where the
    // count is above target, then the adjacent pair around the result
    function automatic void model_step(int window_index, int measured_count);
        int pair_count[2];
        int chosen;

        trial_count[window_index] = measured_count;
        if (window_index < 4) begin
            if (measured_count > int'(target))
                decided = trial_code[window_index];
            if (window_index < 3) begin
                model_code = decided | (1 << (2 - window_index));
            end else begin
                pair_low = (decided < 14) ? decided : 14;
                model_code = (trial_code[3] == pair_low) ? pair_low + 1 : pair_low;
            end
            trial_code[window_index + 1] = model_code;
        end else begin
            pair_count[0] = (trial_code[3] == pair_low) ? trial_count[3] : trial_count[4];
            pair_count[1] = (trial_code[3] == pair_low) ? trial_count[4] : trial_count[3];
            pair_error[0] = distance(pair_count[0]);
            pair_error[1] = distance(pair_count[1]);
            chosen = (pair_error[1] < pair_error[0]) ? 1 : 0;
            model_code = pair_low + chosen;
            pending_range = (model_code == 0 && pair_count[chosen] < int'(target))
                         || (model_code == 15 && pair_count[chosen] > int'(target));
        end
        model_count = measured_count;
    endfunction

    function automatic void compare(int edge_index, bit want_done, bit want_fast, bit want_gate);
        if (int'(code) != model_code)
            fail("code", $sformatf("%0d at edge %0d, expected %0d", code, edge_index, model_code));
        if (int'(count) != model_count)
            fail("count", $sformatf("%0d at edge %0d, expected %0d", count, edge_index, model_count));
        if (done != want_done)
            fail("done", $sformatf("%0d at edge %0d, expected %0d", done, edge_index, want_done));
        if (range_error != (want_done && model_range))
            fail("range_error", $sformatf("%0d at edge %0d, expected %0d", range_error, edge_index, want_done && model_range));
        if (fast_start != want_fast)
            fail("fast_start", $sformatf("%0d at edge %0d, expected to fall at edge %0d", fast_start, edge_index, bypass_end));
        if (gate != want_gate)
            fail("gate", $sformatf("%0d at edge %0d, windows open at edge %0d every %0d edges for %0d",
                                   gate, edge_index, first_window, SLOTS, WINDOW));
    endfunction

    // every falling reference edge of a run
    function automatic void check_cycle(int edge_index);
        int  window_index;
        int  slot;
        bit  gate_open;
        real mhz;
        real ideal;
        int  low_count;
        int  high_count;

        if (!searching) begin
            compare(edge_index, edge_index >= first_window, edge_index < bypass_end, 1'b0);
            return;
        end

        if (restart_pending && edge_index >= RELEASE_EDGES) begin
            model_code = 8;
            model_count = 0;
            restart_pending = 1'b0;
        end

        window_index = -1;
        slot = -1;
        if (edge_index >= first_window && edge_index < first_window + WINDOWS * SLOTS) begin
            window_index = (edge_index - first_window) / SLOTS;
            slot = (edge_index - first_window) % SLOTS;
        end
        gate_open = window_index >= 0 && slot < WINDOW;

        if (slot == 0)
            window_mhz[window_index] = vco_mhz(code);

        if (slot == WINDOW) begin
            mhz = vco_mhz(code);
            if (mhz != window_mhz[window_index])
                fail($sformatf("window %0d frequency", window_index),
                     $sformatf("VCO moved from %.4f to %.4f MHz inside the window", window_mhz[window_index], mhz));
            measured[code] = 1'b1;
        end

        if (slot == WINDOW + 1) begin
            ideal = expected_count(window_mhz[window_index]);
            low_count = int'($floor(ideal));
            high_count = int'($ceil(ideal));
            if (int'(count) < low_count || int'(count) > high_count)
                fail($sformatf("window %0d count", window_index),
                     $sformatf("%0d outside %0d to %0d for %.4f MHz at code %0d",
                               count, low_count, high_count, window_mhz[window_index], trial_code[window_index]));
            model_step(window_index, int'(count));
        end

        // done follows the final code by one cycle
        if (edge_index == first_window + WINDOWS * SLOTS) begin
            model_done = 1'b1;
            model_range = pending_range;
            model_calibrated = 1'b1;
        end

        compare(edge_index, model_done, edge_index < bypass_end, gate_open);
    endfunction

    // each edge is checked once, at its falling edge or where pd rises first
    function automatic void check_now();
        int edge_index;
        edge_index = int'(ref_cycle - release_cycle);
        if (sleeping) begin
            compare(edge_index, 1'b0, 1'b1, 1'b0);
        end else if (edge_index != last_checked) begin
            last_checked = edge_index;
            check_cycle(edge_index);
        end
    endfunction

    always @(negedge clk_ref)
        if (running)
            check_now();

    // the gate follows a reference edge by two div_clk edges
    always @(posedge gate)
        if (running) begin
            if ($realtime - ref_rise_time > 3.0 * 2000.0 / vco_mhz(code))
                fail("gate delay", $sformatf("gate rose %.3f ns after the reference edge", $realtime - ref_rise_time));
        end

    // no reference edge reaches a flop while pd is high
    int root_edges_asleep = 0;

    always @(posedge clk_ref)
        if (pd)
            root_edges_asleep++;

    always @(posedge dut.ref_clk)
        if (pd)
            fail("gated reference", $sformatf("a reference edge passed the gate at %.3f ns with pd high", $realtime));

    // stimulus
    task automatic wait_edge(int edge_index);
        while (int'(ref_cycle - release_cycle) < edge_index)
            @(posedge clk_ref);
    endtask

    task automatic assert_reset();
        running = 1'b0;
        rst_n = 1'b0;
        model_reset();
        #0.05;
        if (code !== 4'd8 || done !== 1'b0 || range_error !== 1'b0 || fast_start !== 1'b1
            || count !== 10'd0 || gate !== 1'b0)
            fail("reset values", $sformatf("code %0d, done %0d, range_error %0d, fast_start %0d, count %0d, gate %0d",
                                           code, done, range_error, fast_start, count, gate));
    endtask

    task automatic release_reset();
        phase_step = random_unit() * 2000.0 / vco_mhz(code);
        repeat (random_between(2, 4))
            @(posedge clk_ref);
        @(negedge clk_ref);
        #1.0;
        rst_n = 1'b1;
        release_cycle = ref_cycle;
        model_start();
        running = 1'b1;
    endtask

    // the converter restarts div_clk a while after pd falls, before the first window
    real restart_ns = 10.0;

    initial forever begin
        @(negedge pd);
        #(restart_ns);
        if (!pd)
            vco_held = 1'b0;
    end

    bit keep_code;

    // pd rises sleep_fraction of a period after rising edge sleep_edge of the run
    task automatic enter_sleep(int sleep_edge, real sleep_fraction, bit cold);
        wait_edge(sleep_edge);
        #(sleep_fraction * REF_PERIOD);
        check_now();
        keep_code = model_calibrated && !cold;
        sleeping = 1'b1;
        pd = 1'b1;
        vco_held = 1'b1;
        #0.05;
        check_now();
        if (cold) begin
            rst_n = 1'b0;
            model_reset();
            #0.05;
            check_now();
        end
    endtask

    task automatic leave_sleep(bit cold);
        real latest;
        latest = real'(RELEASE_EDGES - 1 + int'(settle)) * REF_PERIOD - 20.0;
        restart_ns = 10.0 + random_unit() * ((latest < 400.0 ? latest : 400.0) - 10.0);
        pd = 1'b0;
        if (cold)
            rst_n = 1'b1;
        release_cycle = ref_cycle;
        sleeping = 1'b0;
        if (keep_code)
            model_keep();
        else
            model_start();
    endtask

    localparam int REFERENCE_RUNS = 0;
    localparam int REFERENCE_STOPS_LOW = 1;
    localparam int REFERENCE_STOPS_HIGH = 2;

    // a sleep of sleep_cycles reference edges, pd falling wake_fraction of a period
    // after the last, with the reference stopped for a while in the middle if asked
    task automatic sleep_and_wake(int sleep_edge, real sleep_fraction, int sleep_cycles, real wake_fraction,
                                  bit cold, int reference);
        enter_sleep(sleep_edge, sleep_fraction, cold);
        if (reference != REFERENCE_RUNS) begin
            if (reference == REFERENCE_STOPS_HIGH)
                @(posedge clk_ref);
            else
                @(negedge clk_ref);
            #2.0;
            ref_stopped = 1'b1;
            #(500.0 + 1000.0 * random_unit());
            ref_stopped = 1'b0;
        end
        repeat (sleep_cycles)
            @(posedge clk_ref);
        #(wake_fraction * REF_PERIOD);
        leave_sleep(cold);
    endtask

    // a pd pulse shorter than a reference period
    task automatic pd_pulse(int sleep_edge, real sleep_fraction, real width_fraction);
        enter_sleep(sleep_edge, sleep_fraction, 1'b0);
        #(width_fraction * REF_PERIOD);
        leave_sleep(1'b0);
    endtask

    task automatic begin_case(string name, int target_value, int settle_value);
        case_index++;
        case_name = name;
        failed.delete();
        assert_reset();
        target = 9'(target_value);
        settle = 8'(settle_value);
        release_reset();
    endtask

    // the end of the search, or of a warm wake's settle
    task automatic end_case();
        wait_edge(first_window + (searching ? WINDOWS * SLOTS : 0) + 6);
        @(negedge clk_ref);
        #1.0;
        if (!done)
            fail("final done", $sformatf("done low at the end of the run, code %0d", code));
        running = 1'b0;
    endtask

    int tie_expected;
    int repeat_code;

    // reset_edge below zero runs without a reset inside the search
    task automatic run_case(string name, int target_value, int settle_value, int reset_edge = -1,
                            real reset_fraction = 0.3);
        int repeats[$];

        begin_case(name, target_value, settle_value);

        if (reset_edge >= 0) begin
            wait_edge(reset_edge);
            #(reset_fraction * REF_PERIOD);
            assert_reset();
            release_reset();
        end

        end_case();

        if (tie_expected != 0 && pair_error[0] != pair_error[1])
            fail("tie", $sformatf("final pair %0d and %0d is %0d and %0d counts from target",
                                  pair_low, pair_low + 1, pair_error[0], pair_error[1]));
        if (repeat_code >= 0) begin
            foreach (trial_code[i])
                if (trial_code[i] == repeat_code)
                    repeats.push_back(trial_count[i]);
            if (repeats.size() != 2 || repeats[1] != repeats[0] + 1)
                fail("repeat", $sformatf("code %0d was not measured twice with the second count one higher", repeat_code));
        end
        tie_expected = 0;
        repeat_code = -1;
    endtask

    // a sleep, or two, from a given edge; kept tells whether the wake must keep the code
    task automatic run_sleep_case(string name, int target_value, int settle_value, int sleep_edge,
                                  bit kept, bit cold = 1'b0, int reference = REFERENCE_RUNS, int sleeps = 1);
        int code_before;

        begin_case(name, target_value, settle_value);
        root_edges_asleep = 0;
        for (int i = 0; i < sleeps; i++) begin
            sleep_and_wake((i == 0) ? sleep_edge : random_between(0, RELEASE_EDGES + settle_value - 1),
                           0.25 + 0.6 * random_unit(), random_between(3, 40), 0.1 + 0.8 * random_unit(),
                           cold, reference);
            if (i == 0)
                code_before = model_code;
        end
        if (keep_code != kept)
            fail("wake", $sformatf("the wake %s the code, the case expects it %s",
                                   keep_code ? "keeps" : "does not keep", kept ? "kept" : "searched again"));
        if (reference == REFERENCE_RUNS && root_edges_asleep == 0)
            fail("sleep length", "no reference edge reached the gate during the sleep");
        end_case();
        if (kept && int'(code) != code_before)
            fail("kept code", $sformatf("code %0d after the warm wake, %0d before the sleep", code, code_before));
    endtask

    task automatic run_pulse_case(string name, int settle_value, int sleep_edge, real sleep_fraction,
                                  real width_fraction, bit kept);
        begin_case(name, 282, settle_value);
        pd_pulse(sleep_edge, sleep_fraction, width_fraction);
        if (keep_code != kept)
            fail("wake", $sformatf("the pulse %s the code", keep_code ? "keeps" : "does not keep"));
        end_case();
    endtask

    // cases
    string band_path;
    int    at_edge;
    int    done_edge;
    real   phases[5] = '{0.25, 0.45, 0.6, 0.8, 0.97};
    real   widths[3] = '{0.1, 0.35, 0.9};

    initial begin
        tie_expected = 0;
        repeat_code = -1;
        if (!$value$plusargs("band_table=%s", band_path))
            $fatal(1, "no band table given (+band_table=FILE)");
        read_band(band_path);
        use_band_file();
        vco_on = 1'b1;

        // a reset edge at time zero is not seen by the flops
        repeat (2)
            @(posedge clk_ref);

        // both bands, several phases
        for (int i = 0; i < 6; i++) begin
            run_case("band 915 MHz", 282, (i % 2 == 0) ? 12 : 96);
            run_case("band 868.3 MHz", 267, (i % 2 == 0) ? 12 : 96);
        end

        // targets beyond every band
        for (int i = 0; i < 2; i++) begin
            run_case("target 0", 0, 12);
            run_case("target 511", 511, 12);
        end

        // ties, lower code kept
        use_counts('{320, 315, 310, 305, 300, 295, 290, 284, 280, 276, 272, 268, 264, 260, 256, 252});
        tie_expected = 1;
        run_case("tie 7 and 8, partner below", 282, 12);
        use_counts('{320, 310, 300, 295, 284, 280, 276, 272, 268, 264, 260, 256, 252, 248, 244, 240});
        tie_expected = 1;
        run_case("tie 4 and 5, partner above", 282, 12);
        use_counts('{330, 320, 310, 300, 296, 292, 288, 284, 280, 276, 272, 268, 264, 260, 250, 250});
        tie_expected = 1;
        run_case("tie 14 and 15, equal counts above target", 200, 12);
        use_counts('{300, 300, 296, 292, 288, 284, 280, 276, 272, 268, 264, 260, 256, 252, 248, 244});
        tie_expected = 1;
        run_case("tie 0 and 1, equal counts below target", 400, 12);

        // repeated count one higher than the first
        use_counts('{340, 336, 332, 328, 324, 320, 316, 312, 300, 298, 296, 294, 290, 286, 283, 282});
        shift[14] = 3.25;
        repeat_code = 14;
        run_case("repeat 14, end code 15 on target", 282, 12);
        use_counts('{290, 286, 282, 279, 276, 273, 270, 267, 264, 261, 258, 255, 252, 249, 246, 243});
        shift[2] = 3.25;
        repeat_code = 2;
        run_case("repeat 2, pair 1 and 2 above target", 282, 12);
        use_counts('{340, 336, 332, 328, 324, 320, 316, 312, 300, 298, 296, 294, 292, 287, 282, 270});
        shift[14] = 3.25;
        repeat_code = 14;
        run_case("repeat 14, pair 13 and 14 above target", 282, 12);
        use_counts('{340, 336, 332, 328, 324, 320, 316, 312, 283, 281, 280, 279, 278, 277, 276, 275});
        shift[8] = 3.25;
        repeat_code = 8;
        run_case("repeat 8, pair 8 and 9", 282, 12);
        use_band_file();

        // settle and the regulator bypass
        run_case("settle 0", 282, 0);
        run_case("settle 12", 282, 12);
        run_case("settle 31", 282, 31);
        run_case("settle 32", 282, 32);
        run_case("settle 33", 282, 33);
        run_case("settle 96", 282, 96);
        run_case("settle 255", 267, 255);

        // reset inside every window and both halves of every gap
        for (int w = 0; w < WINDOWS; w++) begin
            at_edge = RELEASE_EDGES + 12 + w * SLOTS;
            run_case($sformatf("reset in window %0d", w), 282, 12, at_edge + random_between(0, WINDOW - 1),
                     0.1 + 0.3 * random_unit());
            run_case($sformatf("reset in gap %0d before capture", w), 267, 12, at_edge + WINDOW,
                     0.1 + 0.3 * random_unit());
            if (w < WINDOWS - 1)
                run_case($sformatf("reset in gap %0d after capture", w), 282, 12, at_edge + WINDOW + 1,
                         0.1 + 0.3 * random_unit());
        end
        run_case("reset while settling", 282, 96, 40, 0.6);
        run_case("reset after done", 267, 12, RELEASE_EDGES + 12 + WINDOWS * SLOTS + 3, 0.7);

        // pd inside every window and both halves of every gap, then a warm wake that searches again
        for (int w = 0; w < WINDOWS; w++) begin
            at_edge = RELEASE_EDGES + 12 + w * SLOTS;
            run_sleep_case($sformatf("pd in window %0d", w), 282, 12, at_edge + random_between(0, WINDOW - 1), 1'b0);
            run_sleep_case($sformatf("pd in gap %0d before capture", w), 267, 12, at_edge + WINDOW, 1'b0);
            run_sleep_case($sformatf("pd in gap %0d after capture", w), 282, 12, at_edge + WINDOW + 1, 1'b0);
        end
        done_edge = RELEASE_EDGES + 12 + WINDOWS * SLOTS;
        run_sleep_case("pd while settling", 282, 96, 40, 1'b0);
        run_sleep_case("pd while settling, settle 12", 267, 12, 5, 1'b0);

        // warm wakes with the code kept
        run_sleep_case("pd as done rises", 282, 12, done_edge, 1'b1);
        run_sleep_case("pd after done", 267, 12, done_edge + 4, 1'b1);
        run_sleep_case("pd after done, settle 96", 282, 96, RELEASE_EDGES + 96 + WINDOWS * SLOTS + 2, 1'b1);
        run_sleep_case("pd after done, settle 0", 282, 0, RELEASE_EDGES + WINDOWS * SLOTS + 2, 1'b1);
        run_sleep_case("pd after done, settle 31", 267, 31, RELEASE_EDGES + 31 + WINDOWS * SLOTS + 2, 1'b1);
        run_sleep_case("pd after done, range error", 0, 12, done_edge + 2, 1'b1);
        run_sleep_case("pd again inside the warm wake", 282, 96, RELEASE_EDGES + 96 + WINDOWS * SLOTS + 2, 1'b1,
                       1'b0, REFERENCE_RUNS, 2);
        run_sleep_case("pd again after a wake that searches", 282, 12, RELEASE_EDGES + 12 + 2 * SLOTS + 3, 1'b0,
                       1'b0, REFERENCE_RUNS, 2);

        // cold wakes, rst_n low across the sleep
        run_sleep_case("cold wake after done", 282, 96, RELEASE_EDGES + 96 + WINDOWS * SLOTS + 2, 1'b0, 1'b1);
        run_sleep_case("cold wake in window 2", 267, 12, RELEASE_EDGES + 12 + 2 * SLOTS + 5, 1'b0, 1'b1);

        // the reference stopped during the sleep
        run_sleep_case("reference stopped low, kept code", 282, 96, RELEASE_EDGES + 96 + WINDOWS * SLOTS + 2, 1'b1,
                       1'b0, REFERENCE_STOPS_LOW);
        run_sleep_case("reference stopped high, kept code", 267, 12, done_edge + 3, 1'b1, 1'b0, REFERENCE_STOPS_HIGH);
        run_sleep_case("reference stopped low, pd in window 1", 282, 12, RELEASE_EDGES + 12 + SLOTS + 7, 1'b0,
                       1'b0, REFERENCE_STOPS_LOW);
        run_sleep_case("reference stopped high, pd in window 3", 267, 12, RELEASE_EDGES + 12 + 3 * SLOTS + 2, 1'b0,
                       1'b0, REFERENCE_STOPS_HIGH);
        run_sleep_case("reference stopped high, cold wake", 282, 12, done_edge + 3, 1'b0, 1'b1, REFERENCE_STOPS_HIGH);

        // pd pulses shorter than a reference period at several phases
        foreach (phases[p])
            foreach (widths[q]) begin
                run_pulse_case($sformatf("pulse of %.2f at %.2f after done", widths[q], phases[p]), 12,
                               done_edge + 2, phases[p], widths[q], 1'b1);
                run_pulse_case($sformatf("pulse of %.2f at %.2f in window %0d", widths[q], phases[p], q + 1), 12,
                               RELEASE_EDGES + 12 + (q + 1) * SLOTS + random_between(0, SLOTS - 1),
                               phases[p], widths[q], 1'b0);
            end

        // random targets over and beyond the band
        for (int i = 0; i < RANDOM_CASES; i++)
            run_case($sformatf("random %0d", i), random_between(236, 316), random_between(0, 40));

        $display("cases = %0d", case_index);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
