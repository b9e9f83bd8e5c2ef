`timescale 1ns/10ps

// Unknown outputs of the wake sequencer while it is held in reset
module ctrl_reset_tb #(
    parameter bit DECLARED_LOW = 0
);

    localparam real HALF_PERIOD = 62.5;
    localparam real SAMPLE_STEP = 5.0;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    // Declared low, en and rst_n hold 0 from time zero with no edge at all
    logic en = DECLARED_LOW ? 1'b0 : 1'bx;
    logic rst_n = DECLARED_LOW ? 1'b0 : 1'bx;
    logic pwr_on, fast_charge, ready;

    bessel_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .pwr_on(pwr_on),
        .fast_charge(fast_charge),
        .ready(ready)
    );

    // Clock, 8 MHz, held at its level while clock_running is low
    initial begin
        repeat (400_000) begin
            #(HALF_PERIOD);
            if (clock_running)
                clk = ~clk;
        end
    end

    task automatic stop_clock(input logic level);
        if (clock_running) begin
            if (level)
                @(posedge clk);
            else
                @(negedge clk);
            clock_running = 1'b0;
        end
    endtask

    // Samples between the clock's edges whenever en is low or rst_n is asserted
    int samples = 0;
    int unknown = 0;

    initial begin
        #1.3;
        repeat (200_000) begin
            if (en !== 1'b1 || rst_n !== 1'b1) begin
                samples = samples + 1;
                // Icarus' $isunknown misreads some concatenations, so the XOR reduction stands in.
                if ((^{pwr_on, fast_charge, ready}) === 1'bx) begin
                    unknown = unknown + 1;
                    if (unknown <= REPORT_LIMIT)
                        $display("unknown at %0.2f ns: pwr_on fast_charge ready = %b%b%b, en %b rst_n %b clk %b",
                                 $realtime, pwr_on, fast_charge, ready, en, rst_n, clk);
                end
            end
            #(SAMPLE_STEP);
        end
    end

    // Start: 0 clock stopped low, en low, rst_n asserted; 1 clock stopped high, en low;
    // 2 clock running, en low; 3 clock running, en high, rst_n asserted; 4 clock running, en and
    // rst_n declared low, then rst_n pulsed with en low
    int start;

    initial begin
        if (!$value$plusargs("start=%d", start) || start < 0 || start > 4)
            $fatal(1, "give +start=0, 1, 2, 3 or 4");
        if ((start == 4) != DECLARED_LOW)
            $fatal(1, "start 4 needs DECLARED_LOW, and the other starts need it clear");
        case (start)
            0: begin clk = 1'b0; clock_running = 1'b0; en = 1'b0; rst_n = 1'b0; end
            1: begin clk = 1'b1; clock_running = 1'b0; en = 1'b0; rst_n = 1'b1; end
            2: begin clk = 1'b0; clock_running = 1'b1; en = 1'b0; rst_n = 1'b1; end
            3: begin clk = 1'b0; clock_running = 1'b1; en = 1'b1; rst_n = 1'b0; end
            default: begin
                clock_running = 1'b1;
                #100 rst_n = 1'b1;
                #100 rst_n = 1'b0;
            end
        endcase
        #1000;

        // Asleep with the clock running
        clock_running = 1'b1;
        #1000;
        en = 1'b0;
        rst_n = 1'b1;
        #1000.7;

        // en dropped in the fast charge, then asleep with the clock running and stopped
        en = 1'b1;
        #1250;
        en = 1'b0;
        #1000;
        stop_clock(1'b0);
        #1000;
        en = 1'b1;
        #1000;
        clock_running = 1'b1;

        // rst_n asserted once ready is high
        #7000;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;

        // en dropped while ready, then the clock stopped high, and rst_n pulsed with it stopped
        #7000;
        en = 1'b0;
        #500;
        stop_clock(1'b1);
        #1000;
        rst_n = 1'b0;
        #500;
        rst_n = 1'b1;
        #1000;

        $display("ctrl_reset: start = %0d, samples = %0d, unknown = %0d", start, samples, unknown);
        $finish(0);
    end

endmodule
