`timescale 1ns / 1ps

// Clock-domain crossings
//
// rst_n to clk_ref and to div_clk: asynchronous assertion, release through two
//   flops in each domain, so no flop leaves reset on a different edge than its
//   neighbours.
// pd to clk_ref and to div_clk: treated as a second reset of the window state.
//   pd (or rst_n) sets two flops in each domain asynchronously, so a pd pulse of
//   any length is kept until two edges after it falls, and their output clears
//   the sequencer and the count. The code, the done flag and the kept counts are
//   not cleared by pd.
// pd to the reference clock gate: the gate's latch takes pd directly, so no flop
//   sees a reference edge while pd is high, and the reference may stop. The
//   latch can go metastable when pd moves at a rising reference edge, so that
//   edge may reach the flops as a runt. On a rising pd the sequencer is being
//   cleared at that moment, and on a falling pd it is still held clear, so a
//   runt can only disturb the search state that the wake throws away.
// gate_ref to div_clk: a level held for 16 reference cycles, synchronised by two
//   flops. The window in the div_clk domain is gate_div, and every div_clk edge
//   that samples it high is counted.
// count_div to clk_ref: a held bus. The counter stops within three div_clk
//   periods of gate_ref falling and changes again only two div_clk periods after
//   the next gate_ref rise. The bus is captured one reference cycle after the gate
//   falls, in the middle of that stable interval. This needs a div_clk period
//   below a third of the reference period (div_clk above 78 MHz).
// calibrated to div_clk: the clock-gate enable, synchronised by two flops on the
//   ungated div_clk, then held by a latch that is open only while div_clk is low,
//   so the gated clock never carries a short pulse.

module gaurix_cal (
    input  logic       clk_ref,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [8:0] target,
    input  logic [7:0] settle,
    output logic [3:0] code,
    output logic       done,
    output logic       range_error,
    output logic       fast_start,
    output logic [9:0] count,
    output logic       gate
);

    localparam int WINDOW = 16;
    localparam int SLOTS = 18;
    localparam int WINDOWS = 5;
    localparam int BYPASS_LEAD = 32;

    // reference clock gate
    logic ref_clk;

    gaurix_clock_gate ref_gate (
        .clk       (clk_ref),
        .enable    (!pd),
        .gated_clk (ref_clk)
    );

    // reset and sleep synchronisers
    logic       sleep_set;
    logic [1:0] ref_reset_sync;
    logic [1:0] ref_sleep_sync;
    logic [1:0] div_reset_sync;
    logic [1:0] div_sleep_sync;
    logic       ref_rst_n;
    logic       ref_asleep;
    logic       div_rst_n;
    logic       div_asleep;

    assign sleep_set = pd || !rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge ref_clk or posedge sleep_set)
        if (sleep_set) ref_sleep_sync <= 2'b11;
        else           ref_sleep_sync <= {ref_sleep_sync[0], 1'b0};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    always_ff @(posedge div_clk or posedge sleep_set)
        if (sleep_set) div_sleep_sync <= 2'b11;
        else           div_sleep_sync <= {div_sleep_sync[0], 1'b0};

    assign ref_rst_n = ref_reset_sync[1];
    assign ref_asleep = ref_sleep_sync[1];
    assign div_rst_n = div_reset_sync[1];
    assign div_asleep = div_sleep_sync[1];

    // reference domain state
    logic       settling;
    logic [7:0] timer;
    logic [4:0] slot;
    logic [2:0] window;
    logic       gate_ref;
    logic       calibrated;
    logic       range_flag;
    logic [9:0] count_div;
    logic [3:0] last_trial;
    logic [9:0] last_trial_count;

    // search step
    logic       above;
    logic [1:0] bit_index;
    logic [3:0] decided;
    logic [3:0] partner;
    logic [10:0] error_trial;
    logic [10:0] error_partner;
    logic [3:0] chosen;
    logic [9:0] chosen_count;
    logic       capture;
    logic       finish;

    function automatic logic [10:0] distance(input logic [9:0] measured, input logic [8:0] wanted);
        logic signed [11:0] difference;
        difference = $signed({2'b00, measured}) - $signed({3'b000, wanted});
        return difference[11] ? 11'(-difference) : difference[10:0];
    endfunction

    assign above = count_div > {1'b0, target};
    assign bit_index = 2'(3 - window);

    always_comb begin
        decided = code;
        decided[bit_index] = above;
        if (window < 3)
            decided[bit_index - 2'd1] = 1'b1;
    end

    // other member of the final pair, clamped at code 15
    assign partner = !above ? decided : (code == 4'd15) ? 4'd14 : code + 4'd1;

    assign error_trial = distance(last_trial_count, target);
    assign error_partner = distance(count_div, target);

    always_comb begin
        if (error_trial < error_partner)
            chosen = last_trial;
        else if (error_partner < error_trial)
            chosen = code;
        else
            chosen = (last_trial < code) ? last_trial : code;
        chosen_count = (chosen == last_trial) ? last_trial_count : count_div;
    end

    assign capture = !settling && !calibrated && slot == 5'(WINDOW) && window < 3'(WINDOWS);
    assign finish = !settling && !calibrated && slot == 5'(SLOTS - 1) && window == 3'(WINDOWS);

    // sequencer, cleared by reset and by pd
    always_ff @(posedge ref_clk or posedge ref_asleep) begin
        if (ref_asleep) begin
            settling <= 1'b1;
            timer <= '0;
            slot <= '0;
            window <= '0;
            gate_ref <= 1'b0;
            fast_start <= 1'b1;
        end else if (settling) begin
            // fast_start falls BYPASS_LEAD cycles before the first window, or at once
            if ({1'b0, timer} + 9'(BYPASS_LEAD) >= {1'b0, settle})
                fast_start <= 1'b0;
            if (timer == settle) begin
                settling <= 1'b0;
                gate_ref <= !calibrated;
                slot <= '0;
            end else begin
                timer <= timer + 8'd1;
            end
        end else if (!calibrated) begin
            slot <= (slot == 5'(SLOTS - 1)) ? '0 : slot + 5'd1;
            if (slot == 5'(WINDOW - 1))
                gate_ref <= 1'b0;
            if (capture)
                window <= window + 3'd1;
            if (slot == 5'(SLOTS - 1) && window < 3'(WINDOWS))
                gate_ref <= 1'b1;
        end
    end

    // Search results, cleared by reset only. The code is final one cycle before
    // calibrated rises, so a pd edge that lands on either clock edge leaves either
    // the final code with calibrated set or calibrated low and a full search.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            code <= 4'd8;
            calibrated <= 1'b0;
            range_flag <= 1'b0;
            count <= '0;
            last_trial <= '0;
            last_trial_count <= '0;
        end else if (settling) begin
            // a wake that finds no finished search starts again from code 8
            if (!calibrated && !ref_asleep) begin
                code <= 4'd8;
                range_flag <= 1'b0;
                count <= '0;
            end
        end else begin
            // capture one cycle after the gate falls, then step the search
            if (capture) begin
                count <= count_div;
                if (window < 3) begin
                    code <= decided;
                end else if (window == 3) begin
                    last_trial <= code;
                    last_trial_count <= count_div;
                    code <= partner;
                end else begin
                    code <= chosen;
                    range_flag <= ((chosen == 4'd0) && (chosen_count < {1'b0, target}))
                               || ((chosen == 4'd15) && (chosen_count > {1'b0, target}));
                end
            end
            if (finish)
                calibrated <= 1'b1;
        end
    end

    assign done = calibrated && !settling;
    assign range_error = range_flag && done;

    // counter clock gate
    logic [1:0] enable_sync;
    logic       enable;
    logic       count_clk;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) enable_sync <= 2'b11;
        else            enable_sync <= {enable_sync[0], ~calibrated};

    assign enable = enable_sync[1];

    gaurix_clock_gate count_gate (
        .clk       (div_clk),
        .enable    (enable),
        .gated_clk (count_clk)
    );

    // div_clk domain window and counter, cleared by reset and by pd
    logic [1:0] gate_sync;
    logic       gate_div;
    logic       gate_seen;

    always_ff @(posedge count_clk or posedge div_asleep) begin
        if (div_asleep) begin
            gate_sync <= 2'b00;
            gate_seen <= 1'b0;
            count_div <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate_ref};
            gate_seen <= gate_div;
            if (gate_div)
                count_div <= gate_seen ? count_div + 10'd1 : 10'd1;
        end
    end

    assign gate_div = gate_sync[1];
    assign gate = gate_div;

endmodule
