`timescale 1ns / 1ps

// Clock-domain crossings
//
// rst_n to clk_ref and to div_clk: asynchronous assertion, release through two
//   flops in each domain, so no flop leaves reset on a different edge than its
//   neighbours.
// gate_ref to div_clk: a level held for 16 reference cycles, synchronised by two
//   flops. The window in the div_clk domain is gate_div, and every div_clk edge
//   that samples it high is counted.
// count_div to clk_ref: a held bus. The counter stops within three div_clk
//   periods of gate_ref falling and changes again only two div_clk periods after
//   the next gate_ref rise. The bus is captured one reference cycle after the gate
//   falls, in the middle of that stable interval. This needs a div_clk period
//   below a third of the reference period (div_clk above 78 MHz).
// done to div_clk: the clock-gate enable, synchronised by two flops on the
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
    localparam int BYPASS_LEAD = 32;

    // reset synchronisers
    logic [1:0] ref_reset_sync;
    logic [1:0] div_reset_sync;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // reference domain state
    logic       settling;
    logic [7:0] timer;
    logic [4:0] slot;
    logic [2:0] window;
    logic       gate_ref;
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

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            settling <= 1'b1;
            timer <= '0;
            slot <= '0;
            window <= '0;
            gate_ref <= 1'b0;
            code <= 4'd8;
            done <= 1'b0;
            range_error <= 1'b0;
            fast_start <= 1'b1;
            count <= '0;
            last_trial <= '0;
            last_trial_count <= '0;
        end else if (settling) begin
            // fast_start falls BYPASS_LEAD cycles before the first window, or at once
            if ({1'b0, timer} + 9'(BYPASS_LEAD) >= {1'b0, settle})
                fast_start <= 1'b0;
            if (timer == settle) begin
                settling <= 1'b0;
                gate_ref <= 1'b1;
                slot <= '0;
            end else begin
                timer <= timer + 8'd1;
            end
        end else if (!done) begin
            slot <= (slot == 5'(SLOTS - 1)) ? '0 : slot + 5'd1;

            if (slot == 5'(WINDOW - 1))
                gate_ref <= 1'b0;

            // capture one cycle after the gate falls, then step the search
            if (slot == 5'(WINDOW)) begin
                count <= count_div;
                window <= window + 3'd1;
                if (window < 3) begin
                    code <= decided;
                end else if (window == 3) begin
                    last_trial <= code;
                    last_trial_count <= count_div;
                    code <= partner;
                end else begin
                    code <= chosen;
                    done <= 1'b1;
                    fast_start <= 1'b0;
                    range_error <= ((chosen == 4'd0) && (chosen_count < {1'b0, target}))
                                || ((chosen == 4'd15) && (chosen_count > {1'b0, target}));
                end
            end

            if (slot == 5'(SLOTS - 1))
                gate_ref <= 1'b1;
        end
    end

    // counter clock gate
    logic [1:0] enable_sync;
    logic       enable;
    logic       count_clk;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) enable_sync <= 2'b11;
        else            enable_sync <= {enable_sync[0], ~done};

    assign enable = enable_sync[1];

    gaurix_clock_gate count_gate (
        .clk       (div_clk),
        .enable    (enable),
        .gated_clk (count_clk)
    );

    // div_clk domain window and counter
    logic [1:0] gate_sync;
    logic       gate_div;
    logic       gate_seen;

    always_ff @(posedge count_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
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
