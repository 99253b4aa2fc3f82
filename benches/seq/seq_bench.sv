`timescale 1ns/1ps
`default_nettype wire
module seq_bench;

    localparam real PERIOD = 20.0;                     // 50 MHz
    localparam real LSB = 1.6 / 1024.0;
    localparam int  BIAS_CYCLES = 16;
    localparam int  REF_CYCLES = 16;
    localparam int  BUF_CYCLES = 48;
    localparam int  SYNC_CYCLES = 3;                   // release to EN_BIAS, two synchroniser stages and the state
    localparam int  WAKE_CYCLES = SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + BUF_CYCLES;
    localparam real SETTLE_NS = 2000.0;
    localparam real OFF_LEVEL = 0.1;                   // VOUT in power-down, volts

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic [9:0] code = '0;
    logic       en_bias, en_ref, en_buf, ready;
    real        vout, vrefp, vrefn;

    int failures = 0;
    int gated_edges = 0;

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge dut.gclk) gated_edges++;

    dac_sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .en_bias(en_bias),
        .en_ref (en_ref),
        .en_buf (en_buf),
        .ready  (ready)
    );

    dac10_model #(
        .PARAMS("model/params_tt.txt"),
        .SEED  (0)
    ) model (
        .code   (code),
        .en_bias(en_bias),
        .en_ref (en_ref),
        .en_buf (en_buf),
        .en_range(1'b0),
        .vout   (vout),
        .vrefp  (vrefp),
        .vrefn  (vrefn)
    );

    // CHECKS
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("seq_bench: FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic [3:0] outputs();
        return {ready, en_buf, en_ref, en_bias};
    endfunction

    task automatic check_all_low(input string what);
        check(outputs() === 4'b0000, $sformatf("%s: enables and READY %b, not all low", what, outputs()));
    endtask

    // The gated clock must not move for the given number of clock cycles.
    task automatic check_clock_still(input int cycles, input string what);
        int previous;
        previous = gated_edges;
        repeat (cycles) @(posedge clk);
        #1;
        check(gated_edges == previous, $sformatf("%s: %0d gated clock edges", what, gated_edges - previous));
    endtask

    // Changes of PD and RST_N land 5 ns after a rising edge, clear of both clock edges.
    task automatic after_edge(input int cycles = 1);
        repeat (cycles) @(posedge clk);
        #5;
    endtask

    // WAKE
    // Counts rising clock edges from the call and checks that each output rises once, in order, at its
    // edge. EN_BIAS is due at edge bias_at, and the others follow by the phase counts.
    task automatic watch_wake(input string what, input int bias_at);
        int rise [4];
        logic [3:0] now, previous;

        rise = '{-1, -1, -1, -1};
        previous = outputs();
        check(previous === 4'b0000, $sformatf("%s: outputs %b before the wake", what, previous));
        for (int edge_count = 1; edge_count <= bias_at + WAKE_CYCLES; edge_count++) begin
            @(posedge clk);
            #1;
            now = outputs();
            if (now !== 4'b0000 && now !== 4'b0001 && now !== 4'b0011 && now !== 4'b0111 && now !== 4'b1111)
                check(1'b0, $sformatf("%s: outputs %b out of order at edge %0d", what, now, edge_count));
            for (int i = 0; i < 4; i++) begin
                if (now[i] === 1'b1 && previous[i] === 1'b0 && rise[i] < 0) rise[i] = edge_count;
                if (now[i] !== 1'b1 && previous[i] === 1'b1)
                    check(1'b0, $sformatf("%s: output %0d falls at edge %0d", what, i, edge_count));
            end
            previous = now;
        end
        check(rise[0] == bias_at, $sformatf("%s: EN_BIAS at edge %0d, expected %0d", what, rise[0], bias_at));
        check(rise[1] - rise[0] == BIAS_CYCLES,
              $sformatf("%s: bias phase of %0d cycles, expected %0d", what, rise[1] - rise[0], BIAS_CYCLES));
        check(rise[2] - rise[1] == REF_CYCLES,
              $sformatf("%s: reference phase of %0d cycles, expected %0d", what, rise[2] - rise[1], REF_CYCLES));
        check(rise[3] - rise[2] == BUF_CYCLES,
              $sformatf("%s: buffer phase of %0d cycles, expected %0d", what, rise[3] - rise[2], BUF_CYCLES));
        check(outputs() === 4'b1111, $sformatf("%s: outputs %b at the end of the wake", what, outputs()));
    endtask

    task automatic release_pd();
        after_edge();
        pd = 1'b0;
    endtask

    task automatic wake(input string what);
        release_pd();
        watch_wake(what, SYNC_CYCLES);
    endtask

    // POWER-DOWN AND SETTLING
    // PD is held long enough for VOUT to be pulled low, then the wake is timed against the settled level.
    task automatic settle(input logic [9:0] value);
        real start, early, final_level, expected;

        after_edge();
        pd = 1'b1;
        #1;
        check_all_low($sformatf("code %0d, PD high", value));
        code = value;
        check_clock_still(250, $sformatf("code %0d, power-down", value));
        check(vout < OFF_LEVEL, $sformatf("code %0d: VOUT %0.4f V in power-down", value, vout));

        release_pd();
        start = $realtime;
        fork
            watch_wake($sformatf("code %0d wake", value), SYNC_CYCLES);
            begin
                #(SETTLE_NS);
                early = vout;
            end
        join
        #(start + 4.0 * SETTLE_NS - $realtime);
        final_level = vout;
        expected = vrefn + value * LSB;
        check(final_level > expected - 32 * LSB && final_level < expected + 32 * LSB,
              $sformatf("code %0d: VOUT %0.4f V, far from VREFN + code x LSB = %0.4f V", value, final_level, expected));
        check(vrefn > 0.65 && vrefn < 0.75, $sformatf("code %0d: VREFN %0.4f V", value, vrefn));
        check(early >= final_level - 2 * LSB && early <= final_level + 2 * LSB,
              $sformatf("code %0d: VOUT %0.4f V 2 us after PD, %0.2f LSB from its final %0.4f V",
                        value, early, (early - final_level) / LSB, final_level));
        $display("seq_bench: code %0d, VOUT %0.5f V at 2 us, %0.5f V final", value, early, final_level);
        check_clock_still(10, $sformatf("code %0d, READY", value));
    endtask

    // INTERRUPTED WAKE
    // Starts a wake, asserts PD or RST_N after the given edge count, and checks that everything drops at
    // once, that the gated clock stops and that the next wake starts from the beginning.
    task automatic power_down();
        after_edge();
        pd = 1'b1;
        after_edge(2);
    endtask

    task automatic interrupt(input string what, input bit by_reset, input int at_edge, input logic [3:0] state_seen);
        power_down();
        release_pd();
        after_edge(at_edge);
        check(outputs() === state_seen, $sformatf("%s: outputs %b before the interruption, expected %b",
                                                  what, outputs(), state_seen));
        if (by_reset) rst_n = 1'b0;
        else pd = 1'b1;
        #0.5;
        check_all_low(what);
        check_clock_still(5, what);
        check_all_low({what, ", held"});
        after_edge();
        if (by_reset) rst_n = 1'b1;
        else pd = 1'b0;
        watch_wake({what, ", wake after"}, SYNC_CYCLES);
    endtask

    // SHORT PD PULSE
    // A pulse of width ns, starting offset ns after a rising edge.
    task automatic pulse(input string what, input real offset, input real width);
        @(posedge clk);
        #(offset);
        pd = 1'b1;
        #0.2;
        check_all_low(what);
        #(width - 0.2);
        pd = 1'b0;
        #0.2;
        check_all_low({what, ", after the pulse"});
    endtask

    // ILLEGAL STATE
    // Deposits an unused encoding in the state register mid-cycle. The next edge must return the machine
    // to OFF with every output low, and the one after must restart the bias phase.
    task automatic illegal(input logic [2:0] encoding, input int at_edge, input string what);
        power_down();
        release_pd();
        after_edge(at_edge);
        $deposit(dut.state, encoding);
        #1;
        check(dut.state === encoding, $sformatf("%s: state %b after the deposit", what, dut.state));
        @(posedge clk);
        #1;
        check(dut.state === 3'd0, $sformatf("%s: state %b an edge after, not OFF", what, dut.state));
        check_all_low({what, ", an edge after"});
        watch_wake({what, ", recovery"}, 1);
    endtask

    // SEQUENCE
    initial begin
        // reset and power-down hold the gated clock
        // RST_N and PD are driven after time zero, so the registers see the reset as an edge.
        #1;
        rst_n = 1'b0;
        pd = 1'b1;
        #1;
        check_all_low("reset");
        check_clock_still(10, "reset with PD high");
        after_edge();
        pd = 1'b0;
        check_clock_still(10, "reset with PD low");
        check_all_low("reset with PD low");
        after_edge();
        pd = 1'b1;
        rst_n = 1'b1;
        check_clock_still(10, "power-down after reset");
        check_all_low("power-down after reset");

        // first wake, then VOUT at both ends and mid-scale
        code = 10'd512;
        wake("first wake");
        check_clock_still(10, "READY after the first wake");
        settle(10'd0);
        settle(10'd1023);
        settle(10'd512);
        settle(10'd341);

        // PD and RST_N in each phase
        interrupt("PD in the synchroniser", 1'b0, 1, 4'b0000);
        interrupt("PD in the bias phase", 1'b0, SYNC_CYCLES + 7, 4'b0001);
        interrupt("PD in the reference phase", 1'b0, SYNC_CYCLES + BIAS_CYCLES + 12, 4'b0011);
        interrupt("PD in the buffer phase", 1'b0, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 45, 4'b0111);
        interrupt("PD in READY", 1'b0, WAKE_CYCLES + 4, 4'b1111);
        interrupt("RST_N in the synchroniser", 1'b1, 2, 4'b0000);
        interrupt("RST_N in the bias phase", 1'b1, SYNC_CYCLES + 15, 4'b0001);
        interrupt("RST_N in the reference phase", 1'b1, SYNC_CYCLES + BIAS_CYCLES, 4'b0011);
        interrupt("RST_N in the buffer phase", 1'b1, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 1, 4'b0111);
        interrupt("RST_N in READY", 1'b1, WAKE_CYCLES + 1, 4'b1111);

        // short PD pulses in READY and in the reference phase
        pulse("PD pulse of 7 ns in READY", 2.0, 7.0);
        watch_wake("wake after a pulse in READY", SYNC_CYCLES);
        pulse("PD pulse of 12 ns across a rising edge", 15.0, 12.0);
        watch_wake("wake after a pulse across an edge", SYNC_CYCLES);
        power_down();
        release_pd();
        after_edge(SYNC_CYCLES + BIAS_CYCLES + 5);
        check(outputs() === 4'b0011, $sformatf("outputs %b before the pulse in the reference phase", outputs()));
        pulse("PD pulse of 1 ns in the reference phase", 12.0, 1.0);
        watch_wake("wake after a pulse in the reference phase", SYNC_CYCLES);

        // unused state encodings
        illegal(3'd5, SYNC_CYCLES + 4, "state 5 in the bias phase");
        illegal(3'd6, SYNC_CYCLES + BIAS_CYCLES + 9, "state 6 in the reference phase");
        illegal(3'd7, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 3, "state 7 in the buffer phase");
        illegal(3'd7, 2, "state 7 in the synchroniser");

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(2_000_000);
        $fatal(1, "seq_bench: the sequence did not end in 2 ms");
    end

endmodule
