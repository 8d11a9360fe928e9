`timescale 1ns / 1ps

module gaurix_cal_reset_tb;

    localparam int LANES = 10;
    localparam int RANDOM_LANE = 4;
    localparam real REF_HALF = 500.0 / 26.0;

    // every lane holds its own copy of the logic, unknown from time zero
    logic [LANES-1:0]       clk_ref;
    logic [LANES-1:0]       div_clk;
    logic [LANES-1:0]       rst_n;
    logic [LANES-1:0]       pd;
    logic [LANES-1:0][8:0]  target;
    logic [LANES-1:0][7:0]  settle;
    wire  [LANES-1:0][3:0]  code;
    wire  [LANES-1:0]       done;
    wire  [LANES-1:0]       range_error;
    wire  [LANES-1:0]       fast_start;
    wire  [LANES-1:0][9:0]  count;
    wire  [LANES-1:0]       gate;

    logic [LANES-1:0]       ref_running = '0;
    logic [LANES-1:0]       div_running = '0;
    real                    div_half[LANES];

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        gaurix_cal dut (
            .clk_ref     (clk_ref[lane]),
            .div_clk     (div_clk[lane]),
            .rst_n       (rst_n[lane]),
            .pd          (pd[lane]),
            .target      (target[lane]),
            .settle      (settle[lane]),
            .code        (code[lane]),
            .done        (done[lane]),
            .range_error (range_error[lane]),
            .fast_start  (fast_start[lane]),
            .count       (count[lane]),
            .gate        (gate[lane])
        );

        initial forever begin
            #(REF_HALF);
            if (ref_running[lane])
                clk_ref[lane] = (clk_ref[lane] === 1'b0);
        end

        initial begin
            #(0.37 * lane);
            forever begin
                #(div_half[lane]);
                if (div_running[lane])
                    div_clk[lane] = (div_clk[lane] === 1'b0);
            end
        end
    end

    int unknown_outputs = 0;
    int seed;
    int checks = 0;

    task automatic check(int lane, string scenario, string point);
        logic [17:0] outputs;
        int unknown;
        outputs = {code[lane], done[lane], range_error[lane], fast_start[lane], count[lane], gate[lane]};
        unknown = 0;
        for (int i = 0; i < 18; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        checks++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("unknown: %s, %s: %0d bits (code %b done %b range_error %b fast_start %b count %b gate %b)",
                     scenario, point, unknown, code[lane], done[lane], range_error[lane], fast_start[lane],
                     count[lane], gate[lane]);
        else
            $display("known: %s, %s", scenario, point);
    endtask

    task automatic wait_ref(int lane, int cycles);
        repeat (cycles)
            @(posedge clk_ref[lane]);
    endtask

    // unknown clocks and inputs, then reset with both clocks running
    task automatic running_from_unknown(int lane);
        string scenario;
        scenario = "clocks running from unknown";
        #5.0;
        ref_running[lane] = 1'b1;
        div_running[lane] = 1'b1;
        #40.0;
        target[lane] = 9'd282;
        settle[lane] = 8'd4;
        pd[lane] = 1'b0;
        rst_n[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after rst_n fell");
        wait_ref(lane, 4);
        check(lane, scenario, "four reference cycles into reset");
        #3.3;
        rst_n[lane] = 1'b1;
        wait_ref(lane, 20);
        check(lane, scenario, "twenty reference cycles after release");
        wait (done[lane] === 1'b1);
        wait_ref(lane, 2);
        check(lane, scenario, "after done");
    endtask

    // reset with both clocks held, so only the asynchronous path acts
    task automatic stopped(int lane, logic level, string scenario);
        clk_ref[lane] = level;
        div_clk[lane] = level;
        #30.0;
        pd[lane] = 1'b0;
        rst_n[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after rst_n fell");
        #500.0;
        check(lane, scenario, "500 ns into reset");
        target[lane] = 9'd267;
        settle[lane] = 8'd0;
        rst_n[lane] = 1'b1;
        #200.0;
        check(lane, scenario, "200 ns after release, clocks still held");
    endtask

    // random inputs and random internal state before any reset
    task automatic random_state();
        int    lane;
        string scenario;
        lane = RANDOM_LANE;
        scenario = "random state, clocks running";
        target[lane] = 9'($urandom);
        settle[lane] = 8'($urandom);
        pd[lane] = 1'b0;
        rst_n[lane] = 1'b1;
        lanes[RANDOM_LANE].dut.timer = 8'($urandom);
        lanes[RANDOM_LANE].dut.slot = 5'($urandom);
        lanes[RANDOM_LANE].dut.window = 3'($urandom);
        lanes[RANDOM_LANE].dut.settling = 1'($urandom);
        lanes[RANDOM_LANE].dut.code = 4'($urandom);
        lanes[RANDOM_LANE].dut.count_div = 10'($urandom);
        ref_running[lane] = 1'b1;
        div_running[lane] = 1'b1;
        wait_ref(lane, 10);
        #7.7;
        rst_n[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after rst_n fell");
        wait_ref(lane, 3);
        #2.0;
        rst_n[lane] = 1'b1;
        wait_ref(lane, 8);
        check(lane, scenario, "eight reference cycles after release");
    endtask

    // a search cut by reset in its third window
    task automatic mid_search(int lane, bit hold_clocks);
        string scenario;
        scenario = hold_clocks ? "reset mid-search, clocks held" : "reset mid-search, clocks running";
        target[lane] = 9'd282;
        settle[lane] = 8'd4;
        pd[lane] = 1'b0;
        rst_n[lane] = 1'b1;
        ref_running[lane] = 1'b1;
        div_running[lane] = 1'b1;
        #10.0;
        rst_n[lane] = 1'b0;
        wait_ref(lane, 3);
        rst_n[lane] = 1'b1;
        wait_ref(lane, 3 + 4 + 2 * 18 + 8);
        #11.0;
        if (hold_clocks) begin
            ref_running[lane] = 1'b0;
            div_running[lane] = 1'b0;
            #5.0;
        end
        check(lane, scenario, "in window 2 before reset");
        rst_n[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after rst_n fell");
        #100.0;
        check(lane, scenario, "100 ns into reset");
        ref_running[lane] = 1'b1;
        div_running[lane] = 1'b1;
        wait_ref(lane, 3);
        #5.0;
        rst_n[lane] = 1'b1;
        wait (done[lane] === 1'b1);
        wait_ref(lane, 2);
        check(lane, scenario, "after the search that followed");
    endtask

    // reset with pd high, released while asleep, then the wake
    task automatic asleep_through_reset(int lane, bit hold_clocks);
        string scenario;
        scenario = hold_clocks ? "pd high through reset, clocks held low" : "pd high through reset, clocks running";
        if (hold_clocks) begin
            clk_ref[lane] = 1'b0;
            div_clk[lane] = 1'b0;
        end else begin
            ref_running[lane] = 1'b1;
            div_running[lane] = 1'b1;
        end
        #20.0;
        target[lane] = 9'd282;
        settle[lane] = 8'd4;
        pd[lane] = 1'b1;
        rst_n[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after rst_n fell with pd high");
        #300.0;
        check(lane, scenario, "300 ns into reset with pd high");
        rst_n[lane] = 1'b1;
        #300.0;
        check(lane, scenario, "300 ns after release with pd high");
        pd[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after pd fell");
        if (hold_clocks) begin
            #300.0;
            check(lane, scenario, "300 ns after pd fell, clocks still held");
            ref_running[lane] = 1'b1;
            div_running[lane] = 1'b1;
        end
        wait_ref(lane, 12);
        check(lane, scenario, "twelve reference cycles into the wake");
        wait (done[lane] === 1'b1);
        wait_ref(lane, 2);
        check(lane, scenario, "after done");
    endtask

    // a calibrated lane through a cold wake and a short pd pulse
    task automatic wakes(int lane);
        string scenario;
        scenario = "sleep after done, cold wake and a short pulse";
        target[lane] = 9'd267;
        settle[lane] = 8'd4;
        pd[lane] = 1'b0;
        rst_n[lane] = 1'b0;
        ref_running[lane] = 1'b1;
        div_running[lane] = 1'b1;
        wait_ref(lane, 3);
        rst_n[lane] = 1'b1;
        wait (done[lane] === 1'b1);
        wait_ref(lane, 2);
        #7.0;
        pd[lane] = 1'b1;
        #0.1;
        check(lane, scenario, "just after pd rose");
        div_running[lane] = 1'b0;
        div_clk[lane] = 1'b0;
        wait_ref(lane, 2);
        ref_running[lane] = 1'b0;
        #200.0;
        rst_n[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "asleep in reset, reference stopped");
        ref_running[lane] = 1'b1;
        wait_ref(lane, 4);
        #5.0;
        rst_n[lane] = 1'b1;
        pd[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after the cold wake");
        div_running[lane] = 1'b1;
        wait (done[lane] === 1'b1);
        wait_ref(lane, 2);
        check(lane, scenario, "after the cold wake's search");
        #30.0;
        pd[lane] = 1'b1;
        #9.0;
        pd[lane] = 1'b0;
        #0.1;
        check(lane, scenario, "just after a 9 ns pd pulse");
        wait_ref(lane, 2);
        check(lane, scenario, "two reference cycles after the pulse");
        wait (done[lane] === 1'b1);
        wait_ref(lane, 2);
        check(lane, scenario, "after the warm wake");
    endtask

    initial begin
        clk_ref = 'x;
        div_clk = 'x;
        rst_n = 'x;
        pd = 'x;
        target = 'x;
        settle = 'x;
        for (int lane = 0; lane < LANES; lane++)
            div_half[lane] = 1000.0 / (870.0 + 11.0 * lane);
        seed = 915868;
        void'($urandom(seed));

        fork
            running_from_unknown(0);
            stopped(1, 1'b0, "clocks held low");
            stopped(2, 1'b1, "clocks held high");
            stopped(3, 1'bx, "clocks unknown");
            random_state();
            mid_search(5, 1'b0);
            mid_search(6, 1'b1);
            asleep_through_reset(7, 1'b0);
            asleep_through_reset(8, 1'b1);
            wakes(9);
        join

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a lane that never reaches done must not end the run quietly
    initial begin
        #50000.0;
        $fatal(1, "the reset test did not finish within 50 us");
    end

endmodule
