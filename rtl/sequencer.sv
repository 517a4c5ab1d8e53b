// =============================================================================
// sequencer.sv    wake-up sequencer for the integrator reset
// =============================================================================

module sequencer #(
    parameter int COUNT = 16
) (
    input  logic clk,
    input  logic pd,
    input  logic biasok,
    output logic rst,
    output logic ready
);

    localparam int WIDTH = (COUNT > 1) ? $clog2(COUNT) : 1;

    logic             clear_n;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;
    logic             done;

    // Clear while powered down or while the bias is not good. It also covers
    // the supply ramp, where every flop powers up at random.
    assign clear_n = biasok & ~pd;

    // release synchroniser
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) sync <= '0;
        else          sync <= {sync[0], 1'b1};

    // cycle count
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)              count <= '0;
        else if (sync[1] && !done) count <= count + 1'b1;

    // release, held with the clock stopped
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)                                   done <= 1'b0;
        else if (sync[1] && count == WIDTH'(COUNT - 1)) done <= 1'b1;

    // READY also takes the clear level directly. A clear held from time zero
    // gives the flops no edge in simulation, and sclk is stopped in power-down.
    assign ready = done & clear_n;
    assign rst   = ~ready;

endmodule
