`timescale 1ns / 1ps

// in  = {settle[7:0], target[8:0], pd, rst_n, div_clk, clk_ref}
// out = {count[9:0], gate, fast_start, range_error, done, code[3:0]}
// d_cosim lists each vector from its most significant bit: in[20] (settle[7])
// is the first node of the input list and out[17] (count[9]) the first output.
module gaurix_cal_cosim (
    input  logic [20:0] in,
    output logic [17:0] out
);

    logic [3:0] code;
    logic       done;
    logic       range_error;
    logic       fast_start;
    logic [9:0] count;
    logic       gate;

    gaurix_cal calibration (
        .clk_ref     (in[0]),
        .div_clk     (in[1]),
        .rst_n       (in[2]),
        .pd          (in[3]),
        .target      (in[12:4]),
        .settle      (in[20:13]),
        .code        (code),
        .done        (done),
        .range_error (range_error),
        .fast_start  (fast_start),
        .count       (count),
        .gate        (gate)
    );

    assign out = {count, gate, fast_start, range_error, done, code};

endmodule
