`timescale 1ns / 1ps

// latch open while clk is low, so gated_clk never carries a short pulse
module gaurix_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latch;

    always_latch
        if (!clk) enable_latch = enable;

    assign gated_clk = clk & enable_latch;

endmodule
