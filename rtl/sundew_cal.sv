`timescale 1ns / 1ps

module sundew_cal #(
    parameter logic [4:0] D0    = 5'd13,
    parameter int         WAKE  = 20,
    parameter int         AGREE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_q,
    input  logic       track,
    input  logic [1:0] period,
    input  logic       manual,
    input  logic [4:0] code_in,
    input  logic       hold,
    output logic [4:0] fcode,
    output logic [4:0] rcode,
    output logic       rep_rst,
    output logic       cmp_clk,
    output logic       cal_en,
    output logic       done
);

    // reset synchroniser
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // mode pins, two flops each
    // They leave reset with the reset synchroniser, so a part released with manual high never
    // starts a search.
    logic [1:0] track_sync, manual_sync, hold_sync;
    logic [1:0] period_meta, period_sync;
    logic       track_on, manual_on, hold_on;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_sync  <= 2'b00;
            manual_sync <= 2'b00;
            hold_sync   <= 2'b00;
            period_meta <= 2'b00;
            period_sync <= 2'b00;
        end else begin
            track_sync  <= {track_sync[0], track};
            manual_sync <= {manual_sync[0], manual};
            hold_sync   <= {hold_sync[0], hold};
            period_meta <= period;
            period_sync <= period_meta;
        end
    end

    assign track_on  = track_sync[1];
    assign manual_on = manual_sync[1];
    assign hold_on   = hold_sync[1];

    // manual word
    // A word is taken only when two samples agree, since a skewed change passes through words
    // such as 11111 or 00000 that no sample may pass to the banks.
    logic [4:0] word_meta, word_sync, word_last;
    logic       word_steady;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_meta <= D0;
            word_sync <= D0;
            word_last <= D0;
        end else begin
            word_meta <= code_in;
            word_sync <= word_meta;
            word_last <= word_sync;
        end
    end

    assign word_steady = word_sync == word_last;

    // background period, 2^6, 2^10, 2^15 or 2^20 cycles
    logic [19:0] tick;
    logic [19:0] span;
    logic [19:0] phase;

    always_comb begin
        case (period_sync)
            2'd0:    span = 20'h0003f;
            2'd1:    span = 20'h003ff;
            2'd2:    span = 20'h07fff;
            default: span = 20'hfffff;
        endcase
    end

    assign phase = tick & span;

    localparam logic [19:0] WAKE_LAST = 20'(WAKE - 1);
    localparam logic [4:0]  AWAKE_LAST = 5'(WAKE - 1);
    localparam logic [2:0]  AGREED    = 3'(AGREE);

    // ramp timing, rising edges
    logic       armed;
    logic       idle;
    logic [2:0] count;
    logic       strobe_rise;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            idle        <= 1'b1;
            count       <= 3'd0;
            strobe_rise <= 1'b0;
        end else if (armed) begin
            idle        <= 1'b0;
            count       <= (count == 3'd4) ? 3'd0 : count + 3'd1;
            strobe_rise <= (count == 3'd4);
        end else begin
            idle        <= 1'b1;
            count       <= 3'd0;
            strobe_rise <= 1'b0;
        end
    end

    // modes
    typedef enum logic [2:0] {SEARCH, WAKE_UP, HELD, BG_WAKE, BG_SEARCH, MANUAL} state_t;

    state_t     state, state_next;
    logic       strobe_fall;
    logic [2:0] bit_index;
    logic [4:0] trial_next;
    logic       last;
    logic       in_search;
    logic [2:0] agree;
    logic       rising;
    logic       move;
    logic [4:0] awake;

    always_comb begin
        trial_next = rcode;
        if (!cmp_q) trial_next[bit_index] = 1'b0;
        if (bit_index != 3'd0) trial_next[bit_index - 3'd1] = 1'b1;
    end

    assign last = armed && strobe_rise && bit_index == 3'd0;

    always_comb begin
        state_next = state;
        case (state)
            SEARCH:    if (manual_on) state_next = MANUAL;
                       else if (last) state_next = HELD;
            WAKE_UP:   if (manual_on) state_next = MANUAL;
                       else if (awake == AWAKE_LAST) state_next = SEARCH;
            HELD:      if (manual_on) state_next = MANUAL;
                       else if (track_on && phase == span - WAKE_LAST) state_next = BG_WAKE;
            BG_WAKE:   if (manual_on) state_next = MANUAL;
                       else if (!track_on) state_next = HELD;
                       else if (awake == AWAKE_LAST) state_next = BG_SEARCH;
            BG_SEARCH: if (manual_on) state_next = MANUAL;
                       else if (!track_on || last) state_next = HELD;
            MANUAL:    if (!manual_on) state_next = WAKE_UP;
            default:   state_next = SEARCH;
        endcase
    end

    assign in_search = (state == SEARCH || state == BG_SEARCH) && state_next == state;
    assign move      = state == HELD && state_next == HELD && track_on && !hold_on && agree == AGREED;

    // decisions, trial codes and the filter's code, falling edges
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            state       <= SEARCH;
            done        <= 1'b0;
            cal_en      <= 1'b1;
            fcode       <= D0;
            rcode       <= D0;
            bit_index   <= 3'd4;
            armed       <= 1'b0;
            strobe_fall <= 1'b0;
            tick        <= 20'd0;
            awake       <= 5'd0;
            agree       <= 3'd0;
            rising      <= 1'b0;
        end else begin
            strobe_fall <= strobe_rise;
            state       <= state_next;
            done        <= state_next == HELD || state_next == BG_WAKE || state_next == BG_SEARCH;
            cal_en      <= state_next == SEARCH || state_next == WAKE_UP || state_next == BG_WAKE
                           || state_next == BG_SEARCH;

            // search on the replica's bus
            if (!in_search) begin
                armed <= 1'b0;
            end else if (!armed) begin
                rcode     <= 5'b10000;
                bit_index <= 3'd4;
                armed     <= 1'b1;
            end else if (strobe_rise) begin
                rcode <= trial_next;
                if (bit_index != 3'd0) bit_index <= bit_index - 3'd1;
            end
            if (last) rcode <= trial_next;

            // filter code: a first search's result at once, the manual word, or one step
            if (state == SEARCH && state_next == HELD)
                fcode <= trial_next;
            else if (state_next == MANUAL && word_steady)
                fcode <= word_sync;
            else if (move)
                fcode <= rising ? fcode + 5'd1 : fcode - 5'd1;

            // votes of the background searches
            // A move needs AGREE searches in a row on the same side, since a die near a rounding
            // boundary would otherwise step its cutoff at the search rate.
            if (state == BG_SEARCH && state_next == HELD && last) begin
                if (trial_next == fcode) begin
                    agree <= 3'd0;
                end else if (agree != 3'd0 && rising == (trial_next > fcode)) begin
                    if (agree != AGREED) agree <= agree + 3'd1;
                end else begin
                    rising <= trial_next > fcode;
                    agree  <= 3'd1;
                end
            end else if (move || !track_on || state_next == MANUAL || state == SEARCH) begin
                agree <= 3'd0;
            end

            // background period; a wake-up counts its own cycles, so that a period changed during
            // one cannot stretch it
            if (state == SEARCH && state_next == HELD)
                tick <= 20'd0;
            else if (state == BG_WAKE || state == BG_SEARCH || (state == HELD && track_on))
                tick <= tick + 20'd1;

            if (state_next != state)
                awake <= 5'd0;
            else if (state == WAKE_UP || state == BG_WAKE)
                awake <= awake + 5'd1;
        end
    end

    // the strobe is high from the rising edge that ends a ramp to the falling edge after it;
    // the replica is reset from that falling edge to the next rising edge, and whenever no
    // search runs
    assign cmp_clk = strobe_rise & ~strobe_fall;
    assign rep_rst = idle | ~armed | (strobe_rise & strobe_fall);

endmodule
