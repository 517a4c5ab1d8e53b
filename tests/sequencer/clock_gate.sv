// =============================================================================
// clock_gate.sv    behavioural power-down and ready gates of clkgen
// =============================================================================
`timescale 1ns/1ps

module clock_gate (
    input  logic clk,
    input  logic pd,
    input  logic ready,
    output logic sclk
);

    logic enable1;
    logic enable_latched;
    logic gclk;

    // power-down gate, open while clk is low
    always_latch
        if (!clk) enable1 <= ~pd;

    assign gclk = clk & enable1;

    // clock gate on ready, open while gclk is low
    always_latch
        if (!gclk) enable_latched <= ~ready;

    assign sclk = gclk & enable_latched;

endmodule
