// flow view of rtl/gaurix_clock_gate.sv on the kit's latch-based gate
module gaurix_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

endmodule
