`timescale 1ns/10ps

// Self-checking bench of the wake sequencer against a reference model
module ctrl_tb #(
    parameter int FAST_CYCLES = 16,
    parameter int SETTLE_CYCLES = 29,
    parameter int SEED = 5147,
    parameter bit DECLARED_LOW = 0
);

    localparam real PERIOD = 125.0;
    localparam real HALF_PERIOD = PERIOD / 2;
    localparam int PWR_ON_EDGE = 3;
    localparam int FAST_END_EDGE = PWR_ON_EDGE + FAST_CYCLES;
    localparam int READY_EDGE = FAST_END_EDGE + SETTLE_CYCLES;
    localparam int PHASE_COUNT = 7;
    localparam int RANDOM_STEPS = 400;
    localparam int REPORT_LIMIT = 20;

    // Declared low, en and rst_n hold 0 from time zero, and the power-up assignments below
    // move nothing
    logic clk = 1'b0;
    logic rst_n = DECLARED_LOW ? 1'b0 : 1'bx;
    logic en = DECLARED_LOW ? 1'b0 : 1'bx;
    logic pwr_on, fast_charge, ready;

    bessel_ctrl #(
        .FAST_CYCLES(FAST_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .pwr_on(pwr_on),
        .fast_charge(fast_charge),
        .ready(ready)
    );

    // Clock, 8 MHz, posedges at 62.5 ns + k * 125 ns
    initial begin
        repeat (4_000_000) begin
            #(HALF_PERIOD) clk = ~clk;
        end
    end

    // Reference model
    // The first clock edge that the gate lets through is the first posedge after en & rst_n
    // rises, whichever level the clock has at that moment. The synchroniser takes two edges,
    // and pwr_on rises on the third.
    logic model_active = 1'b0;
    int model_edges = 0;
    logic model_pwr_on, model_fast_charge, model_ready;

    always @(posedge clk) begin
        if (model_active && model_edges < READY_EDGE + 1)
            model_edges = model_edges + 1;
    end

    assign model_pwr_on = model_active && model_edges >= PWR_ON_EDGE;
    assign model_fast_charge = model_active && model_edges >= PWR_ON_EDGE && model_edges < FAST_END_EDGE;
    assign model_ready = model_active && model_edges >= READY_EDGE;

    // Edge counters catch a glitch between two checks
    int dut_toggles [3] = '{0, 0, 0};
    int model_toggles [3] = '{0, 0, 0};
    always @(pwr_on) dut_toggles[0] = dut_toggles[0] + 1;
    always @(fast_charge) dut_toggles[1] = dut_toggles[1] + 1;
    always @(ready) dut_toggles[2] = dut_toggles[2] + 1;
    always @(model_pwr_on) model_toggles[0] = model_toggles[0] + 1;
    always @(model_fast_charge) model_toggles[1] = model_toggles[1] + 1;
    always @(model_ready) model_toggles[2] = model_toggles[2] + 1;

    int checks = 0;
    int mismatches = 0;

    task automatic fail(input string what);
        mismatches = mismatches + 1;
        if (mismatches <= REPORT_LIMIT)
            $display("mismatch at %0.2f ns: %s", $realtime, what);
    endtask

    task automatic check(input string where);
        checks = checks + 1;
        if ({pwr_on, fast_charge, ready} !== {model_pwr_on, model_fast_charge, model_ready})
            fail($sformatf("%s: pwr_on fast_charge ready = %b%b%b, model %b%b%b", where,
                           pwr_on, fast_charge, ready, model_pwr_on, model_fast_charge, model_ready));
        for (int i = 0; i < 3; i++) begin
            if (dut_toggles[i] != model_toggles[i]) begin
                fail($sformatf("%s: %0d changes of output %0d, model %0d", where, dut_toggles[i], i,
                               model_toggles[i]));
                model_toggles[i] = dut_toggles[i];
            end
        end
    endtask

    // Checks mid-cycle, away from every edge that moves the outputs
    always @(negedge clk) check("mid-cycle");

    // Cycle counts between the three output edges
    int clock_edges = 0;
    int pwr_on_edge = -1;
    int fast_end_edge = -1;
    int sequences = 0;
    int model_sequences = 0;
    logic last_pwr_on = 1'b0, last_fast_charge = 1'b0, last_ready = 1'b0;

    always @(posedge clk) begin
        clock_edges = clock_edges + 1;
        #1;
        if (pwr_on === 1'b1 && last_pwr_on !== 1'b1) begin
            pwr_on_edge = clock_edges;
            fast_end_edge = -1;
            if (fast_charge !== 1'b1)
                fail("fast_charge did not rise with pwr_on");
        end
        if (pwr_on === 1'b1 && last_fast_charge === 1'b1 && fast_charge === 1'b0) begin
            fast_end_edge = clock_edges;
            if (pwr_on_edge < 0 || clock_edges - pwr_on_edge != FAST_CYCLES)
                fail($sformatf("fast_charge fell %0d cycles after pwr_on, expected %0d",
                               clock_edges - pwr_on_edge, FAST_CYCLES));
        end
        if (ready === 1'b1 && last_ready !== 1'b1) begin
            if (fast_end_edge < 0)
                fail("ready rose while fast_charge had not fallen");
            else if (clock_edges - fast_end_edge != SETTLE_CYCLES)
                fail($sformatf("ready rose %0d cycles after fast_charge fell, expected %0d",
                               clock_edges - fast_end_edge, SETTLE_CYCLES));
            else
                sequences = sequences + 1;
        end
        if (pwr_on !== 1'b1) begin
            pwr_on_edge = -1;
            fast_end_edge = -1;
        end
        last_pwr_on = pwr_on;
        last_fast_charge = fast_charge;
        last_ready = ready;
    end

    always @(posedge model_ready) model_sequences = model_sequences + 1;

    // Stimulus
    // Every input edge is placed clear of a clock posedge, where the gate's latch would race it.
    real phases [PHASE_COUNT] = '{0.01, 1.0, 31.25, 62.49, 62.51, 93.75, 124.99};
    real pulse_widths [6] = '{0.05, 10.0, 62.5, 124.9, 180.0, 249.9};

    task automatic drive(input logic en_value, input logic rst_n_value);
        en = en_value;
        rst_n = rst_n_value;
        model_active = en_value & rst_n_value;
        if (!model_active)
            model_edges = 0;
        #0.5;
        check("after an input edge");
    endtask

    // Waits for the posedge that is `edges` edges away, then for `phase` ns into its cycle
    task automatic after_edges(input int edges, input real phase);
        repeat (edges) @(posedge clk);
        #(phase);
    endtask

    task automatic idle(input int cycles);
        after_edges(cycles, phases[2]);
    endtask

    int seed = SEED;
    int drop_edges [10];
    int action;
    int wait_ticks;
    longint now_ticks;

    initial begin
        // Power-up, outputs leave x here
        en = 1'b0;
        rst_n = 1'b0;
        #0.2;
        for (int i = 0; i < 3; i++) begin
            dut_toggles[i] = 0;
            model_toggles[i] = 0;
        end
        drive(1'b0, 1'b0);
        idle(2);
        drive(1'b0, 1'b1);
        idle(2);

        // rst_n pulsed with en low, then the first wake below
        drive(1'b0, 1'b0);
        idle(1);
        drive(1'b0, 1'b1);
        idle(2);

        // Wake with the clock running, en rising at each phase of the clock
        for (int p = 0; p < PHASE_COUNT; p++) begin
            after_edges(1, phases[p]);
            drive(1'b1, 1'b1);
            after_edges(READY_EDGE + 4, phases[(p + 3) % PHASE_COUNT]);
            if (ready !== 1'b1)
                fail("ready is not high at the end of a wake");
            drive(1'b0, 1'b1);
            idle(3);
        end

        // en dropped in the synchroniser, the fast charge, the settle and ready
        drop_edges = '{1, 2, PWR_ON_EDGE, PWR_ON_EDGE + FAST_CYCLES / 2, FAST_END_EDGE - 1, FAST_END_EDGE,
                       FAST_END_EDGE + SETTLE_CYCLES / 2, READY_EDGE - 1, READY_EDGE, READY_EDGE + 5};
        foreach (drop_edges[d]) begin
            for (int p = 0; p < PHASE_COUNT; p += 2) begin
                after_edges(1, phases[p]);
                drive(1'b1, 1'b1);
                after_edges(drop_edges[d], phases[(p + d) % PHASE_COUNT]);
                drive(1'b0, 1'b1);
                idle(3);
                if ({pwr_on, fast_charge, ready} !== 3'b000)
                    fail("outputs not low after en fell");
            end
        end

        // en pulses shorter than the synchroniser, which spans two posedges at most
        for (int p = 0; p < PHASE_COUNT; p++) begin
            foreach (pulse_widths[w]) begin
                after_edges(1, phases[p]);
                en = 1'b1;
                rst_n = 1'b1;
                model_active = 1'b1;
                #(pulse_widths[w]);
                if (pwr_on !== 1'b0)
                    fail("pwr_on rose during an en pulse shorter than the synchroniser");
                drive(1'b0, 1'b1);
                idle(4);
                if (pwr_on !== 1'b0)
                    fail("pwr_on rose after an en pulse shorter than the synchroniser");
            end
        end

        // rst_n asserted mid-sequence, then released with en still high
        foreach (drop_edges[d]) begin
            after_edges(1, phases[d % PHASE_COUNT]);
            drive(1'b1, 1'b1);
            after_edges(drop_edges[d], phases[(d + 2) % PHASE_COUNT]);
            drive(1'b1, 1'b0);
            if ({pwr_on, fast_charge, ready} !== 3'b000)
                fail("outputs not low with rst_n asserted");
            after_edges(2, phases[(d + 4) % PHASE_COUNT]);
            drive(1'b1, 1'b1);
            after_edges(READY_EDGE + 2, phases[(d + 5) % PHASE_COUNT]);
            if (ready !== 1'b1)
                fail("ready is not high after rst_n was released");
            drive(1'b0, 1'b1);
            idle(3);
        end

        // Random en and rst_n edges at any phase, fixed seed
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            action = $unsigned($random(seed)) % 8;
            wait_ticks = $unsigned($random(seed)) % ((READY_EDGE + 8) * 12500);
            #(wait_ticks * 0.01);
            now_ticks = longint'($realtime * 100.0 + 0.5);
            if ((now_ticks - 6250) % 12500 == 0)
                #0.01;
            case (action)
                0, 1, 2: drive(1'b1, rst_n);
                3, 4: drive(1'b0, rst_n);
                5: drive(en, 1'b0);
                default: drive(en, 1'b1);
            endcase
        end
        drive(1'b0, 1'b1);
        idle(4);

        // Summary
        if (model_sequences < 2 * PHASE_COUNT)
            fail($sformatf("the model completed only %0d wakes", model_sequences));
        if (sequences != model_sequences)
            fail($sformatf("%0d complete wakes with exact counts, model %0d", sequences, model_sequences));
        $display("ctrl_tb: checks = %0d, wakes = %0d, mismatches = %0d", checks, sequences, mismatches);
        $finish(0);
    end

endmodule
