`timescale 1ns/1ps
`default_nettype wire
module seq_reset;

    localparam real PERIOD = 20.0;
    localparam int  CASES = 6;
    localparam int  OUTPUTS = 5;
    localparam int  SAMPLES = 800;                     // every 5 ns from the reset, 4 us
    localparam real CLOCK_START = 1000.0;              // stopped clocks start here

    // CASES
    // Each case has its own sequencer. The clock runs from the start, or is held low or high until
    // CLOCK_START, PD is high or low after RST_N is released, and RANGE is set with RST_N.
    // Bit n of each mask belongs to case n.
    localparam logic [CASES-1:0] CLOCK_RUNS = 6'b000011;
    localparam logic [CASES-1:0] CLOCK_HELD = 6'b110000;
    localparam logic [CASES-1:0] PD_AFTER   = 6'b010101;
    localparam logic [CASES-1:0] RANGE      = 6'b100110;

    logic [CASES-1:0] clk;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] pd;
    logic [CASES-1:0] range_mode;
    logic [CASES*OUTPUTS-1:0] outputs;                 // EN_BIAS, EN_REF, EN_BUF, READY and EN_RANGE of each case
    logic [CASES*OUTPUTS-1:0] unknown = '0;
    int   woken = 0;

    for (genvar n = 0; n < CASES; n++) begin : run
        dac_sequencer dut (
            .clk    (clk[n]),
            .rst_n  (rst_n[n]),
            .pd        (pd[n]),
            .range_mode(range_mode[n]),
            .en_bias   (outputs[n*OUTPUTS+0]),
            .en_ref    (outputs[n*OUTPUTS+1]),
            .en_buf    (outputs[n*OUTPUTS+2]),
            .en_range  (outputs[n*OUTPUTS+4]),
            .ready     (outputs[n*OUTPUTS+3])
        );

        // CLOCK
        initial begin
            clk[n] = CLOCK_HELD[n];
            if (!CLOCK_RUNS[n]) #(CLOCK_START);
            for (int half = 0; half < 2 * SAMPLES; half++) #(PERIOD / 2) clk[n] = ~clk[n];
        end

        // RESET AND PD
        // The pins start unknown, as at power-up. RST_N is asserted at 1 ns, with PD high, and released
        // at 100 ns, mid-cycle, after which PD takes its value for the case.
        initial begin
            #1;
            rst_n[n] = 1'b0;
            pd[n] = 1'b1;
            range_mode[n] = RANGE[n];
            #99;
            rst_n[n] = 1'b1;
            pd[n] = PD_AFTER[n];
        end
    end

    // SAMPLES
    initial begin
        #2;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            for (int i = 0; i < CASES * OUTPUTS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && unknown[i] !== 1'b1) begin
                    unknown[i] = 1'b1;
                    $display("seq_reset: output %0d of case %0d is %b at %0.1f ns",
                             i % OUTPUTS, i / OUTPUTS, outputs[i], $realtime);
                end
            #5;
        end

        // Cases with PD low must have woken, or the samples prove little.
        for (int n = 0; n < CASES; n++)
            if (!PD_AFTER[n] && outputs[n*OUTPUTS +: OUTPUTS] === {RANGE[n], 4'b1111}) woken++;
        if (woken != 3) $fatal(1, "seq_reset: %0d of 3 cases with PD low reached READY", woken);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
