// Wake-up sequencer that releases the bias, the references and the output buffer in turn.
module dac_sequencer #(
    // READY comes from the count alone, 83 gated edges after PD (1640 to 1660 ns). The count is set from
    // the slowest wake, slow_cold, where VOUT is within 2 LSB about 0.4 us before READY. The buffer starts
    // 16 cycles after the references, because its own start-up overlaps their last approach.
    parameter int BIAS_CYCLES  = 16,
    parameter int REF_CYCLES   = 16,
    parameter int BUF_CYCLES   = 48,
    parameter int RANGE_CYCLES = REF_CYCLES + BUF_CYCLES  // READY low after a range change while awake
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic range_mode,
    output logic en_bias,
    output logic en_ref,
    output logic en_buf,
    output logic en_range,
    output logic ready
);

    localparam int LONGEST = BIAS_CYCLES > REF_CYCLES ?
                             (BIAS_CYCLES > BUF_CYCLES ? BIAS_CYCLES : BUF_CYCLES) :
                             (REF_CYCLES > BUF_CYCLES ? REF_CYCLES : BUF_CYCLES);
    localparam int COUNT_BITS = $clog2(LONGEST > RANGE_CYCLES ? LONGEST : RANGE_CYCLES);

    // A change late in the buffer phase waits RANGE_CYCLES, an earlier one lets the buffer phase run out.
    localparam int BUF_KEEP = BUF_CYCLES > RANGE_CYCLES ? BUF_CYCLES - RANGE_CYCLES : 0;

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        BIAS   = 3'd1,
        REF    = 3'd2,
        BUF    = 3'd3,
        READY  = 3'd4,
        CHANGE = 3'd5
    } state_t;

    // ASYNCHRONOUS RESET
    // PD and RST_N clear every flop at once, so a pulse of any length drops the enables and READY.
    logic run_n;
    assign run_n = rst_n & ~pd;

    // CLOCK GATE
    // The kit's integrated clock gate latches the enable while CLK is low, so the gated clock never
    // carries a short pulse, and it drives every flop of the sequencer. The clock stops once READY is
    // set and the range registers agree with the RANGE pin, and a RANGE change starts it again.
    logic gclk;
    logic clock_on;
    logic clock_held;
    logic range_moved;
    logic range_sync_1;
    logic range_sync_2;

    assign clock_held = ~ready | (range_sync_1 ^ range_sync_2) | (range_sync_2 ^ en_range);
    assign range_moved = range_mode ^ en_range;

    // RANGE is asynchronous, so the clock gate's latch can go metastable when RANGE moves with the clock
    // stopped, and one short gated edge can follow. The first synchroniser stage is then the only flop
    // whose input differs from its output. The enable is a single kit cell, so that RANGE cannot glitch
    // it while the registered terms already hold the clock on.
    sky130_fd_sc_hd__o21a_1 clock_enable (
        .A1(clock_held),
        .A2(range_moved),
        .B1(run_n),
        .X (clock_on)
    );

    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK (clk),
        .GATE(clock_on),
        .GCLK(gclk)
    );

    // SYNCHRONISERS
    // Both release stages come out of reset in power-down and shift in the release. The RANGE stages
    // start at range 0 and take the pin from the first edge after the release.
    logic sync_1;
    logic awake;

    always_ff @(posedge gclk or negedge run_n) begin
        if (!run_n) begin
            sync_1       <= 1'b0;
            awake        <= 1'b0;
            range_sync_1 <= 1'b0;
            range_sync_2 <= 1'b0;
        end else begin
            sync_1       <= 1'b1;
            awake        <= sync_1;
            range_sync_1 <= range_mode;
            range_sync_2 <= range_sync_1;
        end
    end

    // STATE MACHINE
    state_t state;
    state_t state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic range_change;

    assign range_change = range_sync_2 ^ en_range;

    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        unique case (state)
            OFF: begin
                count_next = '0;
                if (awake) state_next = BIAS;
            end
            BIAS: if (count == COUNT_BITS'(BIAS_CYCLES - 1)) begin
                state_next = REF;
                count_next = '0;
            end
            REF: if (range_change) begin
                count_next = '0;
            end else if (count == COUNT_BITS'(REF_CYCLES - 1)) begin
                state_next = BUF;
                count_next = '0;
            end
            BUF: if (range_change && count >= COUNT_BITS'(BUF_KEEP)) begin
                state_next = CHANGE;
                count_next = '0;
            end else if (count == COUNT_BITS'(BUF_CYCLES - 1)) begin
                state_next = READY;
                count_next = '0;
            end
            READY: begin
                count_next = '0;
                if (range_change) state_next = CHANGE;
            end
            CHANGE: if (range_change) begin
                count_next = '0;
            end else if (count == COUNT_BITS'(RANGE_CYCLES - 1)) begin
                state_next = READY;
                count_next = '0;
            end
            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    always_ff @(posedge gclk or negedge run_n) begin
        if (!run_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // REGISTERED ENABLES
    always_ff @(posedge gclk or negedge run_n) begin
        if (!run_n) begin
            en_bias  <= 1'b0;
            en_ref   <= 1'b0;
            en_buf   <= 1'b0;
            en_range <= 1'b0;
            ready    <= 1'b0;
        end else begin
            en_bias  <= state_next != OFF;
            en_ref   <= state_next == REF || state_next == BUF || state_next == READY || state_next == CHANGE;
            en_buf   <= state_next == BUF || state_next == READY || state_next == CHANGE;
            en_range <= range_sync_2;
            ready    <= state_next == READY;
        end
    end

endmodule
