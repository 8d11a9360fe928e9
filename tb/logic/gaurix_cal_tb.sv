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
        .pd          (1'b0),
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

    // reference clock
    longint ref_cycle = 0;
    real    ref_rise_time = 0.0;

    initial begin
        real next_edge;
        next_edge = 0.0;
        forever begin
            next_edge = next_edge + REF_PERIOD / 2.0;
            #(next_edge - $realtime);
            if (!clk_ref) begin
                ref_cycle = ref_cycle + 1;
                ref_rise_time = $realtime;
            end
            clk_ref = ~clk_ref;
        end
    end

    // behavioural VCO, div_clk at half the frequency of the current code
    real band_file[16];
    real band[16];
    real shift[16];
    bit  measured[16];
    real phase_step = 0.0;
    bit  vco_on = 1'b0;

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
            div_clk = ~div_clk;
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
    longint release_cycle = 0;
    int     first_window;
    int     bypass_end;
    int     decided;
    int     trial_code[WINDOWS];
    int     trial_count[WINDOWS];
    real    window_mhz[WINDOWS];
    int     model_code;
    int     model_count;
    bit     model_done;
    bit     model_range;
    int     pair_low;
    int     pair_error[2];

    function automatic void model_start();
        first_window = RELEASE_EDGES + int'(settle);
        bypass_end = RELEASE_EDGES + ((int'(settle) > BYPASS_LEAD) ? int'(settle) - BYPASS_LEAD : 0);
        decided = 0;
        trial_code[0] = 8;
        model_code = 8;
        model_count = 0;
        model_done = 1'b0;
        model_range = 1'b0;
        foreach (measured[i])
            measured[i] = 1'b0;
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
            model_done = 1'b1;
            model_range = (model_code == 0 && pair_count[chosen] < int'(target))
                       || (model_code == 15 && pair_count[chosen] > int'(target));
        end
        model_count = measured_count;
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

        if (int'(code) != model_code)
            fail("code", $sformatf("%0d at edge %0d, expected %0d", code, edge_index, model_code));
        if (int'(count) != model_count)
            fail("count", $sformatf("%0d at edge %0d, expected %0d", count, edge_index, model_count));
        if (done != model_done)
            fail("done", $sformatf("%0d at edge %0d, expected %0d", done, edge_index, model_done));
        if (range_error != model_range)
            fail("range_error", $sformatf("%0d at edge %0d, expected %0d", range_error, edge_index, model_range));
        if (fast_start != (edge_index < bypass_end))
            fail("fast_start", $sformatf("%0d at edge %0d, expected to fall at edge %0d", fast_start, edge_index, bypass_end));
        if (gate != gate_open)
            fail("gate", $sformatf("%0d at edge %0d, windows open at edge %0d every %0d edges for %0d",
                                   gate, edge_index, first_window, SLOTS, WINDOW));
    endfunction

    always @(negedge clk_ref)
        if (running)
            check_cycle(int'(ref_cycle - release_cycle));

    // the gate follows a reference edge by two div_clk edges
    always @(posedge gate)
        if (running) begin
            if ($realtime - ref_rise_time > 3.0 * 2000.0 / vco_mhz(code))
                fail("gate delay", $sformatf("gate rose %.3f ns after the reference edge", $realtime - ref_rise_time));
        end

    // stimulus
    task automatic wait_edge(int edge_index);
        while (int'(ref_cycle - release_cycle) < edge_index)
            @(posedge clk_ref);
    endtask

    task automatic assert_reset();
        running = 1'b0;
        rst_n = 1'b0;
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

    int tie_expected;
    int repeat_code;

    // reset_edge below zero runs without a reset inside the search
    task automatic run_case(string name, int target_value, int settle_value, int reset_edge = -1,
                            real reset_fraction = 0.3);
        int repeats[$];

        case_index++;
        case_name = name;
        failed.delete();
        assert_reset();
        target = 9'(target_value);
        settle = 8'(settle_value);
        release_reset();

        if (reset_edge >= 0) begin
            wait_edge(reset_edge);
            #(reset_fraction * REF_PERIOD);
            assert_reset();
            release_reset();
        end

        wait_edge(first_window + WINDOWS * SLOTS + 6);
        @(negedge clk_ref);
        #1.0;
        running = 1'b0;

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

    // cases
    string band_path;
    int    at_edge;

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

        // random targets over and beyond the band
        for (int i = 0; i < RANDOM_CASES; i++)
            run_case($sformatf("random %0d", i), random_between(236, 316), random_between(0, 40));

        $display("cases = %0d", case_index);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
