`timescale 1ns/10ps

// Wake sequencer for the filter. A rising en opens the kit's clock gate and releases the reset,
// and a two-flop synchroniser brings it into the clock domain. We then raise pwr_on and
// fast_charge together, drop fast_charge after FAST_CYCLES and raise ready SETTLE_CYCLES later.
// A low en or rst_n resets every flop at once and closes the gate, so nothing toggles while asleep.
module bessel_ctrl #(
    parameter int FAST_CYCLES = 16,
    parameter int SETTLE_CYCLES = 29
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pwr_on,
    output logic fast_charge,
    output logic ready
);

    localparam int READY_COUNT = FAST_CYCLES + SETTLE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(READY_COUNT + 1);

    logic active;
    logic gated_clk;
    logic [1:0] sync;
    logic awake;
    logic [COUNT_WIDTH-1:0] count;

    // en is asynchronous to clk, so both paths below are false paths for timing.
    // The gate latch can go metastable when en moves as clk rises. The runt clock that
    // may follow is harmless because at that moment every flop except sync[0] has D equal
    // to its reset value, and sync[0] is the first stage of the synchroniser.
    // always_comb, not assign: it runs once at time zero after every always_ff waits, so a
    // reset level held from time zero, with no edge, still resets the flops in simulation.
    always_comb active = en & rst_n;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(active)
    );

    // Synchroniser
    // en already reaches the first stage through the reset, so its D is tied high.
    always_ff @(posedge gated_clk or negedge active) begin
        if (!active)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};
    end

    assign awake = sync[1];

    // Wake sequence
    always_ff @(posedge gated_clk or negedge active) begin
        if (!active) begin
            count       <= '0;
            pwr_on      <= 1'b0;
            fast_charge <= 1'b0;
            ready       <= 1'b0;
        end else if (awake && !pwr_on) begin
            pwr_on      <= 1'b1;
            fast_charge <= 1'b1;
        end else if (pwr_on && !ready) begin
            count <= count + 1'b1;
            if (count == COUNT_WIDTH'(FAST_CYCLES - 1))
                fast_charge <= 1'b0;
            if (count == COUNT_WIDTH'(READY_COUNT - 1))
                ready <= 1'b1;
        end
    end

endmodule
