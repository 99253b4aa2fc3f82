// Wake-up sequencer that releases the bias, the references and the output buffer in turn.
module dac_sequencer #(
    // READY comes from the count alone, 83 gated edges after PD (1640 to 1660 ns). The count is set from
    // the slowest wake, slow_cold, where VOUT is within 2 LSB about 0.4 us before READY. The buffer starts
    // 16 cycles after the references, because its own start-up overlaps their last approach.
    parameter int BIAS_CYCLES = 16,
    parameter int REF_CYCLES  = 16,
    parameter int BUF_CYCLES  = 48
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en_bias,
    output logic en_ref,
    output logic en_buf,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(BIAS_CYCLES > REF_CYCLES ?
                                       (BIAS_CYCLES > BUF_CYCLES ? BIAS_CYCLES : BUF_CYCLES) :
                                       (REF_CYCLES > BUF_CYCLES ? REF_CYCLES : BUF_CYCLES));

    typedef enum logic [2:0] {
        OFF   = 3'd0,
        BIAS  = 3'd1,
        REF   = 3'd2,
        BUF   = 3'd3,
        READY = 3'd4
    } state_t;

    // ASYNCHRONOUS RESET
    // PD and RST_N clear every flop at once, so a pulse of any length drops the enables and READY.
    logic run_n;
    assign run_n = rst_n & ~pd;

    // CLOCK GATE
    // The kit's integrated clock gate latches the enable while CLK is low, so the gated clock never
    // carries a short pulse, and it drives every flop of the sequencer. The clock also stops once
    // READY is set, since nothing moves after that until PD or RST_N clears every flop.
    logic gclk;
    logic clock_on;

    assign clock_on = run_n & ~ready;

    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK (clk),
        .GATE(clock_on),
        .GCLK(gclk)
    );

    // SYNCHRONISER
    // Both stages come out of reset in power-down and shift in the release.
    logic sync_1;
    logic awake;

    always_ff @(posedge gclk or negedge run_n) begin
        if (!run_n) begin
            sync_1 <= 1'b0;
            awake  <= 1'b0;
        end else begin
            sync_1 <= 1'b1;
            awake  <= sync_1;
        end
    end

    // STATE MACHINE
    state_t state;
    state_t state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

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
            REF: if (count == COUNT_BITS'(REF_CYCLES - 1)) begin
                state_next = BUF;
                count_next = '0;
            end
            BUF: if (count == COUNT_BITS'(BUF_CYCLES - 1)) begin
                state_next = READY;
                count_next = '0;
            end
            READY: count_next = '0;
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
            en_bias <= 1'b0;
            en_ref  <= 1'b0;
            en_buf  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            en_bias <= state_next != OFF;
            en_ref  <= state_next == REF || state_next == BUF || state_next == READY;
            en_buf  <= state_next == BUF || state_next == READY;
            ready   <= state_next == READY;
        end
    end

endmodule
