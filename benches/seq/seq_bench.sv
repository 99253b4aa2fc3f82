`timescale 1ns/1ps
`default_nettype wire
module seq_bench;

    localparam real PERIOD = 20.0;                     // 50 MHz
    localparam real LSB = 1.6 / 1024.0;
    localparam real RANGE_LSB = 0.4 / 1024.0;
    localparam real RANGE_BOTTOM = 1.3;                // VOUT at code 0 in range 1, volts
    localparam int  BIAS_CYCLES = 16;
    localparam int  REF_CYCLES = 16;
    localparam int  BUF_CYCLES = 48;
    localparam int  SYNC_CYCLES = 3;                   // release to EN_BIAS, two synchroniser stages and the state
    localparam int  WAKE_CYCLES = SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + BUF_CYCLES;
    localparam int  RANGE_CYCLES = REF_CYCLES + BUF_CYCLES;
    localparam int  RANGE_DELAY = 3;                   // RANGE to EN_RANGE, two synchroniser stages and the register
    localparam int  BUF_CHANGE_READY = SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 10 + RANGE_DELAY + RANGE_CYCLES;
    localparam real SETTLE_NS = 2000.0;
    localparam real OFF_LEVEL = 0.1;                   // VOUT in power-down, volts

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       range_mode = 1'b0;
    logic [9:0] code = '0;
    logic       en_bias, en_ref, en_buf, en_range, ready;
    real        vout, vrefp, vrefn;

    int failures = 0;
    int gated_edges = 0;

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge dut.gclk) gated_edges++;

    dac_sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd        (pd),
        .range_mode(range_mode),
        .en_bias   (en_bias),
        .en_ref    (en_ref),
        .en_buf    (en_buf),
        .en_range  (en_range),
        .ready     (ready)
    );

    dac10_model #(
        .PARAMS("model/params_tt.txt"),
        .SEED  (0)
    ) model (
        .code   (code),
        .en_bias(en_bias),
        .en_ref (en_ref),
        .en_buf (en_buf),
        .en_range(en_range),
        .vout   (vout),
        .vrefp  (vrefp),
        .vrefn  (vrefn)
    );

    // MONITORS
    // Every rise of READY is checked against the ideal output of the range that EN_RANGE selects.
    real ready_error = 0.0;                            // VOUT error at READY's last rise, LSB of its range

    function automatic real ideal(input logic range_one, input logic [9:0] value);
        return range_one ? RANGE_BOTTOM + value * RANGE_LSB : 0.7 + value * LSB;
    endfunction

    always @(posedge ready) begin
        ready_error = (vout - ideal(en_range, code)) / (en_range ? RANGE_LSB : LSB);
        check(ready_error >= -2.0 && ready_error <= 2.0,
              $sformatf("VOUT %0.5f V when READY rises, %0.2f LSB from the ideal of range %b at code %0d",
                        vout, ready_error, en_range, code));
        check(en_range === range_mode, $sformatf("EN_RANGE %b and RANGE %b when READY rises", en_range, range_mode));
    end

    always @(posedge dut.gclk)
        if ($realtime > 2.0 && (pd !== 1'b0 || rst_n !== 1'b1))
            check(1'b0, $sformatf("gated clock edge with PD %b and RST_N %b", pd, rst_n));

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

    // RANGE CHANGES
    // Steps the given number of clock edges and notes where each output moves, counted from the call.
    // EN_BIAS, EN_REF and EN_BUF may only rise, READY may fall and then rise, and EN_RANGE may move once.
    // Each expected edge is -1 where the output must stay.
    function automatic logic [4:0] levels();
        return {en_range, ready, en_buf, en_ref, en_bias};
    endfunction

    task automatic watch(input string what, input int edges, input int bias_at, input int ref_at, input int buf_at,
                         input int ready_fall_at, input int ready_rise_at, input int range_at);
        int rise [5], fall [5], moves [5], expected_rise [5], expected_fall [5];
        string names [5];
        logic [4:0] now, previous;

        names = '{"EN_BIAS", "EN_REF", "EN_BUF", "READY", "EN_RANGE"};
        expected_rise = '{bias_at, ref_at, buf_at, ready_rise_at, -1};
        expected_fall = '{-1, -1, -1, ready_fall_at, -1};
        if (range_at >= 0) begin
            if (en_range === 1'b1) expected_fall[4] = range_at;
            else expected_rise[4] = range_at;
        end
        rise = '{-1, -1, -1, -1, -1};
        fall = '{-1, -1, -1, -1, -1};
        moves = '{0, 0, 0, 0, 0};
        previous = levels();
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge clk);
            #1;
            now = levels();
            for (int i = 0; i < 5; i++) begin
                if (now[i] !== previous[i]) begin
                    moves[i]++;
                    if (now[i] === 1'b1 && rise[i] < 0) rise[i] = edge_count;
                    if (now[i] === 1'b0 && fall[i] < 0) fall[i] = edge_count;
                end
            end
            previous = now;
        end
        for (int i = 0; i < 5; i++)
            check(rise[i] == expected_rise[i] && fall[i] == expected_fall[i]
                  && moves[i] == (expected_rise[i] >= 0) + (expected_fall[i] >= 0),
                  $sformatf("%s: %s rises at edge %0d and falls at %0d in %0d moves, expected %0d and %0d",
                            what, names[i], rise[i], fall[i], moves[i], expected_rise[i], expected_fall[i]));
    endtask

    // RANGE WHILE READY
    // The code is set a microsecond ahead, and RANGE moves 5 ns after a rising edge. The clock restarts at
    // the next edge, READY falls with EN_RANGE and rises RANGE_CYCLES edges later, and the clock stops.
    task automatic range_in_ready(input string what, input logic [9:0] value, input logic level);
        int edges_before;

        code = value;
        check(outputs() === 4'b1111 && en_range === ~level,
              $sformatf("%s: outputs %b and EN_RANGE %b before the change", what, outputs(), en_range));
        check_clock_still(50, {what, ", before the change"});
        after_edge();
        edges_before = gated_edges;
        range_mode = level;
        watch(what, RANGE_DELAY + RANGE_CYCLES + 10, -1, -1, -1, RANGE_DELAY, RANGE_DELAY + RANGE_CYCLES, RANGE_DELAY);
        check(gated_edges - edges_before == RANGE_DELAY + RANGE_CYCLES,
              $sformatf("%s: %0d gated clock edges, expected %0d", what, gated_edges - edges_before,
                        RANGE_DELAY + RANGE_CYCLES));
        check_clock_still(10, {what, ", READY again"});
        check(en_range === level, $sformatf("%s: EN_RANGE %b at the end", what, en_range));
        $display("seq_bench: %s, VOUT %0.5f V at READY, %0.2f LSB of range %b", what, vout, ready_error, level);
    endtask

    // RANGE IN A WAKE PHASE
    // RANGE moves at edge at_edge after the release. Edges buf_at and ready_at count from the release too.
    task automatic range_in_wake(input string what, input int at_edge, input logic [3:0] state_seen, input int buf_at,
                                 input int ready_at);
        power_down();
        release_pd();
        after_edge(at_edge);
        check(outputs() === state_seen && en_range === range_mode,
              $sformatf("%s: outputs %b and EN_RANGE %b before the change, expected %b and %b", what, outputs(),
                        en_range, state_seen, range_mode));
        range_mode = ~range_mode;
        watch(what, ready_at - at_edge + 10,
              SYNC_CYCLES > at_edge ? SYNC_CYCLES - at_edge : -1,
              SYNC_CYCLES + BIAS_CYCLES > at_edge ? SYNC_CYCLES + BIAS_CYCLES - at_edge : -1,
              buf_at > at_edge ? buf_at - at_edge : -1, -1, ready_at - at_edge, RANGE_DELAY);
        check_clock_still(10, {what, ", READY"});
        check(en_range === range_mode, $sformatf("%s: EN_RANGE %b at the end", what, en_range));
        $display("seq_bench: %s, VOUT %0.5f V at READY, %0.2f LSB of range %b", what, vout, ready_error, en_range);
    endtask

    // RANGE IN POWER-DOWN
    // RANGE moves several times in power-down without a gated edge. EN_RANGE must hold the new level
    // before EN_REF rises in the wake that follows.
    task automatic range_in_power_down(input string what, input logic level);
        power_down();
        repeat (3) begin
            range_mode = ~range_mode;
            check_clock_still(3, {what, ", RANGE moving"});
        end
        range_mode = level;
        check_clock_still(10, what);
        check_all_low(what);
        release_pd();
        watch(what, WAKE_CYCLES + 10, SYNC_CYCLES, SYNC_CYCLES + BIAS_CYCLES, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES,
              -1, WAKE_CYCLES, en_range !== level ? RANGE_DELAY : -1);
        check_clock_still(10, {what, ", READY"});
        $display("seq_bench: %s, VOUT %0.5f V at READY, %0.2f LSB of range %b", what, vout, ready_error, en_range);
    endtask

    // SHORT RANGE PULSE
    // A pulse of width ns, starting offset ns after a rising edge. Whether it is taken or not, READY must
    // stay low from the first move of EN_RANGE until min_wait edges after its last. At the end EN_RANGE
    // must follow RANGE with the clock stopped and no sample of the pulse left in the synchroniser.
    task automatic range_pulse(input string what, input real offset, input real width, input int edges,
                               input int min_wait);
        int moves, last_move;
        logic previous;

        moves = 0;
        last_move = 0;
        previous = en_range;
        @(posedge clk);
        #(offset);
        range_mode = ~range_mode;
        #(width);
        range_mode = ~range_mode;
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge clk);
            #1;
            if (en_range !== previous) begin
                moves++;
                last_move = edge_count;
                previous = en_range;
            end
            if (moves > 0 && ready !== 1'b0 && edge_count - last_move < min_wait)
                check(1'b0, $sformatf("%s: READY %b %0d edges after EN_RANGE moved", what, ready,
                                      edge_count - last_move));
        end
        check(outputs() === 4'b1111 && en_range === range_mode,
              $sformatf("%s: outputs %b and EN_RANGE %b at the end, RANGE %b", what, outputs(), en_range, range_mode));
        check_clock_still(10, {what, ", at the end"});
        check(dut.range_sync_1 === range_mode && dut.range_sync_2 === range_mode,
              $sformatf("%s: synchroniser holds %b%b with the clock stopped, RANGE %b", what, dut.range_sync_1,
                        dut.range_sync_2, range_mode));
        if (moves > 0) $display("seq_bench: %s, taken, EN_RANGE moved %0d times", what, moves);
        else $display("seq_bench: %s, ignored", what);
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
        illegal(3'd6, SYNC_CYCLES + 4, "state 6 in the bias phase");
        illegal(3'd7, SYNC_CYCLES + BIAS_CYCLES + 9, "state 7 in the reference phase");
        illegal(3'd6, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 3, "state 6 in the buffer phase");
        illegal(3'd7, 2, "state 7 in the synchroniser");

        // RANGE while READY, both ways, at both ends of the code range
        range_in_ready("RANGE 0 to 1 in READY, code 1023", 10'd1023, 1'b1);
        range_in_ready("RANGE 1 to 0 in READY, code 1023", 10'd1023, 1'b0);
        range_in_ready("RANGE 0 to 1 in READY, code 0", 10'd0, 1'b1);
        range_in_ready("RANGE 1 to 0 in READY, code 0", 10'd0, 1'b0);

        // RANGE in each wake phase
        // A change in the reference phase restarts it. One in the buffer phase waits RANGE_CYCLES, or the
        // rest of the buffer phase where that is longer.
        code = 10'd700;
        range_in_wake("RANGE 0 to 1 in the bias phase", SYNC_CYCLES + 5, 4'b0001, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES,
                      WAKE_CYCLES);
        range_in_wake("RANGE 1 to 0 in the reference phase", SYNC_CYCLES + BIAS_CYCLES + 6, 4'b0011,
                      SYNC_CYCLES + BIAS_CYCLES + 6 + RANGE_DELAY + REF_CYCLES,
                      SYNC_CYCLES + BIAS_CYCLES + 6 + RANGE_DELAY + REF_CYCLES + BUF_CYCLES);
        range_in_wake("RANGE 0 to 1 in the buffer phase", SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 10, 4'b0111,
                      SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES, BUF_CHANGE_READY > WAKE_CYCLES ? BUF_CHANGE_READY : WAKE_CYCLES);
        range_in_wake("RANGE 1 to 0 in the bias phase", SYNC_CYCLES + 12, 4'b0001, SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES,
                      WAKE_CYCLES);

        // RANGE in power-down, then a wake
        range_in_power_down("RANGE 0 to 1 in power-down", 1'b1);
        range_in_power_down("RANGE held at 1 in power-down", 1'b1);
        range_in_power_down("RANGE 1 to 0 in power-down", 1'b0);

        // short RANGE pulses in READY and while waking
        // A pulse that ends before the next rising edge starts no gated edge, and one across a rising edge
        // is taken.
        range_pulse("RANGE pulse of 7 ns in READY, clock high", 2.0, 7.0, RANGE_CYCLES + 10, RANGE_CYCLES);
        range_pulse("RANGE pulse of 8 ns in READY, across a rising edge", 15.0, 8.0, RANGE_CYCLES + 10, RANGE_CYCLES);
        range_pulse("RANGE pulse of 8 ns in READY, clock low", 11.0, 8.0, RANGE_CYCLES + 10, RANGE_CYCLES);
        power_down();
        release_pd();
        after_edge(SYNC_CYCLES + BIAS_CYCLES + 4);
        range_pulse("RANGE pulse of 8 ns in the reference phase, across a rising edge", 15.0, 8.0,
                    WAKE_CYCLES + RANGE_CYCLES, REF_CYCLES + BUF_CYCLES);
        power_down();
        release_pd();
        after_edge(SYNC_CYCLES + BIAS_CYCLES + REF_CYCLES + 20);
        range_pulse("RANGE pulse of 5 ns in the buffer phase, between edges", 3.0, 5.0, WAKE_CYCLES + RANGE_CYCLES,
                    RANGE_CYCLES);
        power_down();
        release_pd();
        after_edge(SYNC_CYCLES + 6);
        range_pulse("RANGE pulse of 8 ns in the bias phase, across a rising edge", 15.0, 8.0, WAKE_CYCLES + 10,
                    REF_CYCLES + BUF_CYCLES);

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(2_000_000);
        $fatal(1, "seq_bench: the sequence did not end in 2 ms");
    end

endmodule
