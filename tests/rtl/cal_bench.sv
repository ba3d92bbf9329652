`timescale 1ns / 1ps

module cal_bench;

    localparam int         PERIOD       = 1000;
    localparam int         RAMP_CYCLES  = 4;
    localparam int         TRIALS       = 5;
    localparam int         SYNC_CYCLES  = 2;
    localparam logic [4:0] D0           = 5'd13;
    localparam int         AGREE        = 4;
    localparam int         WAKE_CYCLES  = 20;
    localparam realtime    WAKE_NS      = 20000.0;
    // rising edges from rst_n release to done, which follows on the falling edge after the last
    localparam int         FREEZE_EDGES = SYNC_CYCLES + TRIALS * (RAMP_CYCLES + 1);

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q;
    logic [4:0] code, rcode;
    logic       track = 1'b0, manual = 1'b0, hold = 1'b0;
    logic [1:0] period = 2'd0;
    logic [4:0] code_in = D0;
    logic       rep_rst, cmp_clk, cal_en, done;

    sundew_cal dut (.fcode(code), .*);

    replica_comparator #(.PERIOD_NS(PERIOD), .RAMP_CYCLES(RAMP_CYCLES)) model (
        .code   (rcode),
        .rep_rst(rep_rst),
        .cmp_clk(cmp_clk),
        .cmp_q  (cmp_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    int    failures = 0;
    int    shown = 0;
    string label = "start";
    string summary[$];

    function automatic void fail(input string message);
        failures++;
        if (shown < 30) $display("%s: %s", label, message);
        shown++;
    endfunction

    // edge times
    realtime clk_rise = -1.0, clk_fall = -1.0, strobe_rise = -1.0, reset_rise = -1.0;
    realtime code_change = -1.0;
    int      rises = 0;

    always @(posedge clk) begin
        clk_rise = $realtime;
        rises++;
    end

    always @(negedge clk) clk_fall = $realtime;

    always @(rcode) code_change = $realtime;

    // the replica's reset must never start on a strobe edge, and while running only on a
    // falling edge, so that it never disturbs a decision in progress
    always @(posedge rep_rst) begin
        reset_rise = $realtime;
        if (rst_n === 1'b1) begin
            if ($realtime == strobe_rise) fail("rep_rst rose on a strobe edge");
            if ($realtime != clk_fall) fail($sformatf("rep_rst rose at %0.1f ns, off a falling clock edge", $realtime));
        end
    end

    // each strobe ends a ramp of the planned length, run at one code
    int strobes = 0;

    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        strobes++;
        if ($realtime == reset_rise) fail("strobe on a rep_rst rising edge");
        if (rep_rst !== 1'b0) fail("strobe with the replica in reset");
        if (cal_en !== 1'b1) fail("strobe with cal_en low");
        if ($realtime != clk_rise) fail($sformatf("strobe at %0.1f ns, off a rising clock edge", $realtime));
        if ($realtime - model.ramp_start != RAMP_CYCLES * PERIOD)
            fail($sformatf("ramp of %0.1f ns", $realtime - model.ramp_start));
        if (code_change >= model.ramp_start) fail("code moved during the ramp");
    end

    // wake-up: cal_en high for at least 20 us before the first ramp of every search, or, after
    // a reset shorter than the pins allow, from the start of that reset
    realtime awake_since = -1.0, first_ramp = -1.0, reset_fall = -1.0, reset_width = 0.0;
    realtime done_rise = -1.0;
    bit      awaiting_ramp = 1'b0, after_reset = 1'b0;

    always @(posedge cal_en) begin
        awake_since   = $realtime;
        awaiting_ramp = 1'b1;
        after_reset   = 1'b0;
        strobes       = 0;
    end

    always @(negedge rst_n) begin
        reset_fall = $realtime;
        strobes    = 0;
    end

    always @(posedge rst_n) begin
        reset_width   = $realtime - reset_fall;
        awaiting_ramp = 1'b1;
        after_reset   = 1'b1;
    end

    always @(posedge done) done_rise = $realtime;

    always @(negedge rep_rst) if (rst_n === 1'b1) begin
        if (cal_en !== 1'b1) begin
            fail("ramp with cal_en low");
        end else if (awaiting_ramp) begin
            first_ramp = $realtime;
            if ($realtime - awake_since < WAKE_NS && !(after_reset && reset_width < WAKE_NS && awake_since <= reset_fall))
                fail($sformatf("first ramp %0.1f us after cal_en rose", ($realtime - awake_since) / 1000.0));
            awaiting_ramp = 1'b0;
            after_reset   = 1'b0;
        end
    end

    // the logic's synchronisers of the mode pins and the manual word, reset by rst_n
    logic [1:0] track_seen, manual_seen, hold_seen;
    logic [4:0] word_meta, word_sync, word_last;
    int         released_edges = 0;

    always @(negedge rst_n) begin
        track_seen     = 2'b00;
        manual_seen    = 2'b00;
        hold_seen      = 2'b00;
        word_meta      = D0;
        word_sync      = D0;
        word_last      = D0;
        released_edges = 0;
    end

    always @(posedge clk) if (rst_n === 1'b1) begin
        track_seen  = {track_seen[0], track};
        manual_seen = {manual_seen[0], manual};
        hold_seen   = {hold_seen[0], hold};
        word_last   = word_sync;
        word_sync   = word_meta;
        word_meta   = code_in;
        released_edges++;
    end

    // the rules of the modes, judged after each falling edge against the outputs after the one
    // before; done and cal_en name the state: 01 first search or wake-up, 10 held, 11 background
    // wake-up or search, 00 manual
    logic [4:0] was_code, was_rcode;
    logic       was_done, was_cal_en;
    bit         watched = 1'b0;
    int         votes = 0;
    bit         upward = 1'b0;
    int         moves = 0;
    int         results[32];
    bit         forbid_ends = 1'b0;

    always @(negedge rst_n) begin
        watched = 1'b0;
        votes   = 0;
    end

    function automatic string state_name(input logic done_level, input logic cal_en_level);
        case ({done_level, cal_en_level})
            2'b01:   return "first search";
            2'b10:   return "held";
            2'b11:   return "background";
            2'b00:   return "manual";
            default: return "unknown";
        endcase
    endfunction

    function automatic string transition();
        return $sformatf("from %0d to %0d (%s to %s)", was_code, code, state_name(was_done, was_cal_en), state_name(done, cal_en));
    endfunction

    bit running, track_on, manual_on, hold_on;
    bit was_first, was_held, was_manual, was_back, held, in_manual, background, completed, due;

    task check_edge();
        running    = released_edges >= SYNC_CYCLES;
        track_on   = track_seen[1];
        manual_on  = manual_seen[1];
        hold_on    = hold_seen[1];
        was_first  = !was_done && was_cal_en;
        was_held   = was_done && !was_cal_en;
        was_manual = !was_done && !was_cal_en;
        was_back   = was_done && was_cal_en;
        held       = done && !cal_en;
        in_manual  = !done && !cal_en;
        background = done && cal_en;
        completed  = strobes == TRIALS && strobe_rise == clk_rise;
        due        = was_held && held && track_on && !hold_on && !manual_on && votes == AGREE;

        if ((^{code, rcode, done, cal_en, rep_rst, cmp_clk}) === 1'bx) begin
            fail($sformatf("unknown output: fcode %b rcode %b done %b cal_en %b", code, rcode, done, cal_en));
            return;
        end
        if (!running) return;

        // states
        if (in_manual != manual_on) fail($sformatf("manual %b but %s", manual_on, state_name(done, cal_en)));
        if (background && !track_on) fail("background search with track low");
        if (!was_done && done && !(was_first && completed && !cal_en))
            fail($sformatf("done rose %s without a finished first search", transition()));
        if (was_done && !done && !in_manual) fail($sformatf("done fell %s", transition()));
        if (!done && cal_en && !was_first && !was_manual) fail($sformatf("wake-up %s", transition()));
        if (rcode != was_rcode && !was_cal_en) fail($sformatf("rcode moved from %0d to %0d with cal_en low", was_rcode, rcode));

        // the filter's code
        if (code != was_code) begin
            if (in_manual) begin
                if (code != word_sync || word_sync != word_last)
                    fail($sformatf("fcode %s, not an agreed word (samples %0d, %0d)", transition(), word_sync, word_last));
            end else if (was_first && held) begin
                if (code != rcode) fail($sformatf("fcode %s, the search found %0d", transition(), rcode));
            end else if (was_held && held) begin
                moves++;
                if (!due)
                    fail($sformatf("fcode %s with %0d votes, hold %b, track %b", transition(), votes, hold_on, track_on));
                else if (code != (upward ? was_code + 5'd1 : was_code - 5'd1))
                    fail($sformatf("fcode %s, not one step %s", transition(), upward ? "up" : "down"));
            end else begin
                fail($sformatf("fcode %s", transition()));
            end
        end else if (due) begin
            fail($sformatf("fcode %0d kept, with %0d votes %s and hold low", code, votes, upward ? "up" : "down"));
        end
        if (in_manual && word_sync == word_last && code != word_sync)
            fail($sformatf("agreed manual word %0d not taken, fcode %0d", word_sync, code));

        // votes, as the rule counts them
        if (was_back && held && completed) begin
            results[rcode]++;
            if (rcode == code) begin
                votes = 0;
            end else if (votes != 0 && upward == (rcode > code)) begin
                if (votes < AGREE) votes++;
            end else begin
                upward = rcode > code;
                votes  = 1;
            end
        end else if (code != was_code || !track_on || manual_on || was_first) begin
            votes = 0;
        end
    endtask

    // what the rules read; an edge that moves none of it, with no move due, needs no new verdict,
    // which keeps the long runs short
    wire [25:0] judged = {code, rcode, done, cal_en, rep_rst, cmp_clk, track_seen[1], manual_seen[1],
                          hold_seen[1], word_sync, word_last};
    logic [25:0] was_judged;

    always @(negedge clk) begin
        #1;
        if (rst_n !== 1'b1) begin
            watched = 1'b0;
        end else begin
            if (watched && (judged !== was_judged || votes == AGREE || released_edges <= SYNC_CYCLES)) check_edge();
            was_judged = judged;
            was_code   = code;
            was_rcode  = rcode;
            was_done   = done;
            was_cal_en = cal_en;
            watched    = 1'b1;
        end
    end

    // state sampled off the clock edges; the one-shot checks hold from a reset release with
    // manual low until track or manual is raised
    typedef enum {IN_RESET, SEARCHING, FROZEN, MODES} stage_t;
    stage_t     stage = IN_RESET;
    logic [4:0] frozen_code;
    int         released_rises;
    int         freeze_edges;
    bit         froze;
    bit         started = 1'b0;

    always @(negedge rst_n) begin
        stage   = IN_RESET;
        started = 1'b1;
    end

    always @(posedge rst_n) begin
        stage          = manual === 1'b1 ? MODES : SEARCHING;
        released_rises = rises;
        froze          = 1'b0;
    end

    always @(posedge done) begin
        if (rst_n === 1'b1 && stage == SEARCHING) begin
            stage        = track === 1'b1 ? MODES : FROZEN;
            frozen_code  = code;
            freeze_edges = rises - released_rises;
            froze        = 1'b1;
        end
    end

    task sample();
        case (stage)
            IN_RESET: begin
                if (code !== D0) fail($sformatf("code %0d in reset, not D0", code));
                if (rep_rst !== 1'b1) fail("replica not in reset during reset");
                if (cmp_clk !== 1'b0) fail("strobe during reset");
                if (done !== 1'b0 || cal_en !== 1'b1) fail($sformatf("done %b cal_en %b in reset", done, cal_en));
            end
            SEARCHING: begin
                if (done !== 1'b0 || cal_en !== 1'b1) fail($sformatf("done %b cal_en %b while searching", done, cal_en));
            end
            FROZEN: begin
                if (code !== frozen_code) fail($sformatf("code moved from %0d to %0d after done", frozen_code, code));
                if (done !== 1'b1 || cal_en !== 1'b0) fail($sformatf("done %b cal_en %b after done", done, cal_en));
                if (rep_rst !== 1'b1 || cmp_clk !== 1'b0) fail($sformatf("rep_rst %b cmp_clk %b after done", rep_rst, cmp_clk));
            end
            MODES: begin
                if (cal_en === 1'b0 && (rep_rst !== 1'b1 || cmp_clk !== 1'b0))
                    fail($sformatf("rep_rst %b cmp_clk %b with cal_en low", rep_rst, cmp_clk));
            end
        endcase
        // reduction xor, as Icarus's $isunknown misreads a concatenation
        if (started && (^{code, rcode, rep_rst, cmp_clk, cal_en, done}) === 1'bx)
            fail($sformatf("unknown output: code %b rcode %b rep_rst %b cmp_clk %b cal_en %b done %b", code, rcode, rep_rst, cmp_clk, cal_en, done));
        if (forbid_ends && (code === 5'd0 || code === 5'd31)) fail($sformatf("fcode %0d from a skewed word", code));
    endtask

    wire [17:0] sampled = {code, rcode, rep_rst, cmp_clk, cal_en, done, forbid_ends, started};
    logic [17:0] was_sampled;
    stage_t      was_stage;

    always @(clk) begin
        #1;
        if (sampled !== was_sampled || stage != was_stage) sample();
        was_sampled = sampled;
        was_stage   = stage;
    end

    always @(negedge rst_n) begin
        #1;
        sample();
    end

    function automatic int rounded(input real value);
        int nearest = $rtoi($floor(value + 0.5));
        if (nearest < 0) return 0;
        if (nearest > 31) return 31;
        return nearest;
    endfunction

    // wait until the given phase within the clock period, so that rst_n never moves on an edge
    task automatic to_phase(input int at);
        int now = $time % PERIOD;
        #((at - now + PERIOD) % PERIOD);
    endtask

    task automatic finish_check(input int expected);
        int cycles = 0;
        while (done !== 1'b1 && cycles < 60) begin
            @(negedge clk);
            cycles++;
        end
        #(PERIOD / 4);
        if (!froze) begin
            fail("done never rose");
            return;
        end
        if (freeze_edges != FREEZE_EDGES) fail($sformatf("frozen after %0d clock cycles, not %0d", freeze_edges, FREEZE_EDGES));
        if (frozen_code !== expected[4:0]) fail($sformatf("code %0d, expected %0d", frozen_code, expected));
        repeat (6) @(posedge clk);
    endtask

    int expected_hits[32];

    // one calibration from a reset of 2.3 us, released at the given phase
    task automatic calibrate(input real target, input real offset, input int release_at);
        label        = $sformatf("D* %0.5f offset %0.4f", target, offset);
        expected_hits[rounded(target + offset)]++;
        model.target = target;
        model.offset = offset;
        rst_n        = 1'b0;
        #2300;
        to_phase(release_at);
        rst_n = 1'b1;
        finish_check(rounded(target + offset));
    endtask

    // a calibration interrupted after some half cycles by a reset of the given width; the
    // target changes in reset, so the code found must be the new target's
    task automatic interrupt(input int half_cycles, input int width, input real first, input real second, input real offset);
        label        = $sformatf("reset %0d ns after %0d half cycles", width, half_cycles);
        model.target = first;
        model.offset = offset;
        rst_n        = 1'b0;
        #2300;
        to_phase(250);
        rst_n = 1'b1;
        #(half_cycles * PERIOD / 2 + 130);
        rst_n = 1'b0;
        model.target = second;
        #(width);
        rst_n = 1'b1;
        finish_check(rounded(second + offset));
    endtask

    // mode pins; the one-shot checks end with the first raised
    task automatic set_track(input logic level);
        if (level) stage = MODES;
        track = level;
    endtask

    task automatic set_manual(input logic level);
        if (level) stage = MODES;
        manual = level;
    endtask

    // falling edges until done and cal_en read the given levels
    task automatic wait_state(input logic done_level, input logic cal_en_level, input int limit, input string what);
        int cycles = 0;
        while (!(done === done_level && cal_en === cal_en_level) && cycles < limit) begin
            @(negedge clk);
            #1;
            cycles++;
        end
        if (!(done === done_level && cal_en === cal_en_level))
            fail($sformatf("no %s within %0d cycles", what, limit));
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    function automatic int background_cycles(input logic [1:0] setting);
        case (setting)
            2'd0:    return 1 << 6;
            2'd1:    return 1 << 10;
            2'd2:    return 1 << 15;
            default: return 1 << 20;
        endcase
    endfunction

    // a first search ends on the target's code, and done rises with it
    task automatic expect_first_search(input real target, input string what);
        wait_state(1'b1, 1'b0, WAKE_CYCLES + FREEZE_EDGES + 10, what);
        if (code !== rounded(target)) fail($sformatf("%s ended on %0d, not %0d", what, code, rounded(target)));
    endtask

    // a reset as long as the pins ask, with the mode pins set during it
    task automatic restart(input real target, input logic track_level, input logic manual_level, input logic [4:0] word);
        rst_n        = 1'b0;
        model.target = target;
        model.offset = 0.0;
        model.spread = 0.0;
        track        = track_level;
        manual       = manual_level;
        hold         = 1'b0;
        code_in      = word;
        #(WAKE_NS + 300);
        to_phase(250);
        rst_n = 1'b1;
        if (!manual_level) expect_first_search(target, "first search after reset");
    endtask

    // background searches, each from its wake-up to its end
    task automatic searches(input int count);
        repeat (count) begin
            wait_state(1'b1, 1'b1, background_cycles(period) + 2 * WAKE_CYCLES, "background search");
            wait_state(1'b1, 1'b0, WAKE_CYCLES + FREEZE_EDGES + 10, "end of a background search");
        end
    endtask

    task automatic expect_code(input int expected, input string what);
        if (code !== expected[4:0]) fail($sformatf("%s: fcode %0d, not %0d", what, code, expected));
    endtask

    // into manual mode with a word, which must reach the filter, and out again at a quarter period
    task automatic manual_word_and_back(input logic [4:0] word);
        code_in = word;
        set_manual(1'b1);
        wait_state(1'b0, 1'b0, SYNC_CYCLES + 1, "manual mode");
        clock_cycles(SYNC_CYCLES + 1);
        expect_code(word, "manual word");
        to_phase(250);
        set_manual(1'b0);
    endtask

    // the first background search's first ramp a period after the end of the first search
    task automatic first_background(input realtime ended);
        int span = background_cycles(period);
        wait_state(1'b1, 1'b1, span + 2 * WAKE_CYCLES, "background search");
        wait_state(1'b1, 1'b0, WAKE_CYCLES + FREEZE_EDGES + 10, "end of a background search");
        if (first_ramp - ended < span * PERIOD || first_ramp - ended > (span + 3) * PERIOD)
            fail($sformatf("first background ramp %0.1f us after the first search", (first_ramp - ended) / 1000.0));
    endtask

    // background period: consecutive searches' wake-ups and first ramps 2^N cycles apart, the
    // first one a period after the first search
    task automatic background_period(input logic [1:0] setting, input int count);
        int      span = background_cycles(setting);
        realtime wakes[4], ramps[4];
        label  = $sformatf("background period of %0d cycles", span);
        period = setting;
        restart(13.3, 1'b1, 1'b0, D0);
        for (int s = 0; s < count; s++) begin
            if (s == 0) first_background(done_rise);
            else searches(1);
            wakes[s] = awake_since;
            ramps[s] = first_ramp;
            if (ramps[s] < wakes[s]) fail("no ramp in a background search");
        end
        for (int s = 1; s < count; s++) begin
            if (wakes[s] - wakes[s - 1] != span * PERIOD)
                fail($sformatf("wake-ups %0.1f us apart", (wakes[s] - wakes[s - 1]) / 1000.0));
            if (ramps[s] - ramps[s - 1] != span * PERIOD)
                fail($sformatf("first ramps %0.1f us apart", (ramps[s] - ramps[s - 1]) / 1000.0));
        end
        expect_code(13, "code after the background searches");
        summary.push_back($sformatf("period %0d cycles: %0d searches %0.1f us apart, first ramp %0.1f us after cal_en",
                                    span, count, (ramps[count - 1] - ramps[0]) / (count - 1) / 1000.0,
                                    (ramps[count - 1] - wakes[count - 1]) / 1000.0));
    endtask

    // the period setting changed while tracking, at phases through a search and the held state
    // after it; the monitors hold every wake-up to at least 20 us. A wake-up under way when the
    // period grows lasts until the longer count wraps, so each search is given the longer period.
    task automatic period_changes();
        int      longest = background_cycles(2'd1) + 2 * WAKE_CYCLES + FREEZE_EDGES;
        realtime widest = 0.0;
        int      stretched = 0;
        label  = "period changed while tracking";
        period = 2'd0;
        restart(13.3, 1'b1, 1'b0, D0);
        for (int step = 0; step < 16; step++) begin
            wait_state(1'b1, 1'b1, longest, "background search");
            #(step * 4 * PERIOD + 250 - 1);
            period = step % 2 ? 2'd0 : 2'd1;
            wait_state(1'b1, 1'b0, longest, "end of a background search");
            if (first_ramp - awake_since > WAKE_NS + 2 * PERIOD) stretched++;
            if (first_ramp - awake_since > widest) widest = first_ramp - awake_since;
        end
        expect_code(13, "code after the period changes");
        summary.push_back($sformatf("period changes: %0d of 16 wake-ups stretched, the longest %0.1f us",
                                    stretched, widest / 1000.0));
    endtask

    // moves of one step after AGREE searches on one side, deferred by hold
    task automatic moves_and_hold();
        int start;
        int lead[10];
        lead   = '{-3, -2, -1, 0, 1, 5, 19, 20, 21, 30};
        period = 2'd0;

        label = "moves";
        restart(13.3, 1'b1, 1'b0, D0);
        start = moves;
        model.target = 15.3;
        searches(2 * AGREE);
        clock_cycles(2);
        expect_code(15, "two moves");
        searches(AGREE + 2);
        expect_code(15, "no move at the target");
        if (moves - start != 2) fail($sformatf("%0d moves, not 2", moves - start));

        label = "hold";
        to_phase(250);
        hold = 1'b1;
        model.target = 17.3;
        searches(AGREE + 2);
        clock_cycles(2);
        expect_code(15, "moves with hold high");
        to_phase(250);
        hold = 1'b0;
        clock_cycles(SYNC_CYCLES + 1);
        expect_code(16, "move after hold fell");

        label = "hold falling during a background search";
        to_phase(250);
        hold = 1'b1;
        searches(AGREE + 1);
        expect_code(16, "moves with hold high");
        wait_state(1'b1, 1'b1, background_cycles(period), "background search");
        clock_cycles(WAKE_CYCLES + 8);
        to_phase(250);
        hold = 1'b0;
        if (done !== 1'b1 || cal_en !== 1'b1) fail("hold fell outside the search");
        wait_state(1'b1, 1'b0, FREEZE_EDGES + 10, "end of a background search");
        expect_code(16, "code at the search's end");
        clock_cycles(2);
        expect_code(17, "move after the search");

        label = "move cancelled by a search at the code";
        to_phase(250);
        hold = 1'b1;
        model.target = 19.3;
        searches(AGREE);
        model.target = 17.2;
        searches(1);
        to_phase(250);
        hold = 1'b0;
        searches(AGREE);
        expect_code(17, "code after a cancelled move");

        label = "votes cleared by track";
        model.target = 19.3;
        searches(AGREE - 1);
        to_phase(250);
        set_track(1'b0);
        clock_cycles(3 * background_cycles(period));
        set_track(1'b1);
        searches(AGREE - 1);
        clock_cycles(2);
        expect_code(17, "code after votes cleared");
        searches(1);
        clock_cycles(2);
        expect_code(18, "code after four new votes");

        label = "votes on both sides";
        for (int s = 0; s < 4 * AGREE; s++) begin
            model.target = s % AGREE == AGREE - 1 ? 16.3 : 20.3;
            searches(1);
        end
        clock_cycles(2);
        expect_code(18, "code after votes on both sides");

        label = "hold falling about a background wake-up";
        model.target = 28.3;
        foreach (lead[k]) begin
            to_phase(250);
            hold = 1'b1;
            searches(AGREE);
            #(awake_since + (background_cycles(period) + lead[k]) * PERIOD + 250 - $realtime);
            hold = 1'b0;
            searches(1);
            clock_cycles(2);
            expect_code(19 + k, $sformatf("move after hold fell %0d cycles after the wake-up", lead[k]));
        end
    endtask

    // D* held on the boundary between codes 13 and 14, with an offset drawn for every trial:
    // each search ends on 13 or 14 like a fair coin, and a move needs AGREE = 4 in a row away
    // from the code. The searches between moves are then the wait for four heads in a row,
    // 2^5 - 2 = 30 on average with a deviation of 27.1, so S searches give S / 30 moves with a
    // deviation of sqrt(S * 27.1^2 / 30^3). For S = 400 that is 13.3 and 3.3 moves, and the bound
    // of S / 15 = 26 lies four deviations above. Without hysteresis every search that ends away
    // from the code moves it, S / 2 = 200 moves.
    task automatic boundary_noise(input int count);
        int start;
        int bound = count / 15;
        label  = "D* on a rounding boundary";
        period = 2'd0;
        restart(13.3, 1'b1, 1'b0, D0);
        model.target = 13.5;
        model.spread = 0.25;
        model.seed   = 20261;
        foreach (results[c]) results[c] = 0;
        start = moves;
        searches(count);
        clock_cycles(2);
        if (moves - start > bound) fail($sformatf("%0d moves in %0d searches, more than %0d", moves - start, count, bound));
        if (results[13] + results[14] != count || results[13] == 0 || results[14] == 0)
            fail($sformatf("searches ended on 13 %0d times and on 14 %0d times of %0d", results[13], results[14], count));
        summary.push_back($sformatf("boundary: %0d moves in %0d searches (bound %0d), results 13 / 14: %0d / %0d",
                                    moves - start, count, bound, results[13], results[14]));
        model.spread = 0.0;
    endtask

    // D* drifting across two codes and back: each move must follow the AGREE-th search past
    // the rounding boundary
    task automatic drift();
        int  since = 0;
        int  followed = 0;
        real target;
        logic [4:0] previous;
        label  = "drift of D*";
        period = 2'd0;
        restart(12.8125, 1'b1, 1'b0, D0);
        for (int s = 0; s < 192; s++) begin
            target       = s < 96 ? 12.8125 + s * 0.025 : 12.8125 + (191 - s) * 0.025;
            model.target = target;
            previous     = code;
            searches(1);
            clock_cycles(2);
            since = rounded(target) != previous ? since + 1 : 0;
            if (code != previous) begin
                if (since != AGREE) fail($sformatf("fcode moved to %0d after %0d searches past the boundary", code, since));
                followed++;
                since = 0;
            end
            if (s == 95) expect_code(15, "code at the top of the drift");
        end
        expect_code(13, "code at the end of the drift");
        if (followed != 4) fail($sformatf("%0d moves over the drift, not 4", followed));
        summary.push_back($sformatf("drift: fcode 13 to 15 and back in %0d moves, each %0d searches (%0d us) after D* crossed",
                                    followed, AGREE, AGREE * background_cycles(period)));
    endtask

    // the manual word: passed through when two samples agree, never a skewed or moving word
    task automatic manual_words();
        int lead[3], lag[3];
        int words[7];
        int seed = 5;
        logic [4:0] word;
        lead   = '{3, 1, 7};
        lag    = '{2, 1, 4};
        words  = '{0, 31, 1, 30, 16, 15, 21};
        period = 2'd0;

        label = "manual words";
        restart(13.3, 1'b0, 1'b0, D0);
        to_phase(250);
        code_in = 5'd9;
        set_manual(1'b1);
        wait_state(1'b0, 1'b0, SYNC_CYCLES + 1, "manual mode");
        clock_cycles(2);
        expect_code(9, "manual word");
        foreach (words[w]) begin
            to_phase(250);
            code_in = 5'(words[w]);
            clock_cycles(SYNC_CYCLES + 2);
            expect_code(words[w], "manual word");
        end

        label = "skewed manual word";
        to_phase(250);
        code_in = 5'd15;
        clock_cycles(SYNC_CYCLES + 2);
        forbid_ends = 1'b1;
        foreach (lead[k]) begin
            to_phase(PERIOD / 2 - lead[k]);
            code_in[4] = 1'b1;
            #(lead[k] + lag[k]);
            code_in[3:0] = 4'b0000;
            clock_cycles(SYNC_CYCLES + 2);
            expect_code(16, "after 01111 to 10000 through 11111");
            to_phase(PERIOD / 2 - lead[k]);
            code_in[4] = 1'b0;
            #(lead[k] + lag[k]);
            code_in[3:0] = 4'b1111;
            clock_cycles(SYNC_CYCLES + 2);
            expect_code(15, "after 10000 to 01111 through 00000");
        end
        forbid_ends = 1'b0;

        label = "manual word changing every cycle";
        to_phase(250);
        code_in = 5'd9;
        clock_cycles(SYNC_CYCLES + 2);
        for (int c = 0; c < 80; c++) begin
            to_phase(250);
            if (c < 40) begin
                code_in = c % 2 ? 5'd26 : 5'd5;
            end else begin
                word = code_in;
                while (word == code_in) word = 5'($random(seed));
                code_in = word;
            end
            clock_cycles(1);
            expect_code(9, "code while the word moves");
        end
        to_phase(250);
        code_in = 5'd26;
        clock_cycles(SYNC_CYCLES + 2);
        expect_code(26, "word once steady");

        to_phase(250);
        set_manual(1'b0);
        expect_first_search(13.3, "first search after manual");
    endtask

    // a part released with manual high never searches; when manual falls, the first search's
    // code goes to the filter at once, far from the manual word
    task automatic manual_then_search(input logic track_level);
        label  = track_level ? "manual to tracking" : "manual to one-shot";
        period = 2'd0;
        restart(27.2, track_level, 1'b1, 5'd3);
        clock_cycles(FREEZE_EDGES + WAKE_CYCLES + 10);
        if (strobes != 0) fail("searched with manual high");
        expect_code(3, "manual word");
        to_phase(250);
        set_manual(1'b0);
        expect_first_search(27.2, "first search after manual");
        if (track_level) begin
            first_background(done_rise);
            searches(AGREE);
            clock_cycles(2);
            expect_code(27, "code after background searches");
        end else begin
            clock_cycles(3 * background_cycles(period));
            if (cal_en !== 1'b0 || done !== 1'b1) fail("not held in one-shot");
        end

        to_phase(250);
        manual_word_and_back(5'd3);
        expect_first_search(27.2, "second search after manual");
    endtask

    // a reset, a mode change or manual in every state, a given count of half cycles into it
    typedef enum {AT_SEARCH, AT_WAKE_UP, AT_SEARCH_AFTER_WAKE_UP, AT_HELD, AT_BACKGROUND_WAKE_UP,
                  AT_BACKGROUND_SEARCH, AT_MANUAL} place_t;
    typedef enum {BY_RESET, BY_RESET_IN_MANUAL, BY_MANUAL, BY_TRACK} event_t;

    task automatic enter(input place_t place, input int half_cycles, input logic track_level, input real target);
        int offsets[3];
        int into;
        offsets = '{130, 260, 410};
        into    = half_cycles * PERIOD / 2 + offsets[half_cycles % 3];
        case (place)
            AT_SEARCH: begin
                rst_n        = 1'b0;
                model.target = target;
                model.offset = 0.0;
                model.spread = 0.0;
                track        = track_level;
                manual       = 1'b0;
                hold         = 1'b0;
                code_in      = D0;
                #(WAKE_NS + 300);
                to_phase(250);
                rst_n = 1'b1;
                #(into);
            end
            AT_WAKE_UP, AT_SEARCH_AFTER_WAKE_UP: begin
                restart(target, track_level, 1'b1, 5'd3);
                clock_cycles(4);
                to_phase(250);
                set_manual(1'b0);
                wait_state(1'b0, 1'b1, SYNC_CYCLES + 1, "wake-up");
                #(into + (place == AT_WAKE_UP ? 0 : (WAKE_CYCLES + 1) * PERIOD) - 1);
            end
            AT_HELD: begin
                restart(target, track_level, 1'b0, D0);
                #(into);
            end
            AT_BACKGROUND_WAKE_UP, AT_BACKGROUND_SEARCH: begin
                restart(target, 1'b1, 1'b0, D0);
                wait_state(1'b1, 1'b1, background_cycles(period) + 2 * WAKE_CYCLES, "background wake-up");
                #(into + (place == AT_BACKGROUND_WAKE_UP ? 0 : (WAKE_CYCLES + 1) * PERIOD) - 1);
            end
            AT_MANUAL: begin
                restart(target, track_level, 1'b0, D0);
                to_phase(250);
                code_in = 5'd3;
                set_manual(1'b1);
                wait_state(1'b0, 1'b0, SYNC_CYCLES + 1, "manual mode");
                #(into - 1);
            end
        endcase
    endtask

    task automatic change(input place_t place, input event_t cause, input int half_cycles, input logic track_level);
        real first  = 13.3;
        real second = 24.6;
        label = $sformatf("%s %0d half cycles into %s, track %b", cause.name(), half_cycles, place.name(), track_level);
        enter(place, half_cycles, track_level, first);
        case (cause)
            BY_RESET, BY_RESET_IN_MANUAL: begin
                rst_n = 1'b0;
                model.target = second;
                manual = cause == BY_RESET_IN_MANUAL;
                code_in = 5'd6;
                #(WAKE_NS + 300);
                to_phase(250);
                rst_n = 1'b1;
                if (cause == BY_RESET) begin
                    finish_check(rounded(second));
                end else begin
                    clock_cycles(FREEZE_EDGES + WAKE_CYCLES);
                    if (strobes != 0) fail("searched after a reset with manual high");
                    expect_code(6, "manual word after reset");
                    to_phase(250);
                    set_manual(1'b0);
                    expect_first_search(second, "first search after manual");
                end
            end
            BY_MANUAL: begin
                if (manual) begin
                    set_manual(1'b0);
                end else begin
                    model.target = second;
                    manual_word_and_back(5'd3);
                end
                expect_first_search(model.target, "first search after manual");
            end
            BY_TRACK: begin
                set_track(!track);
                if (manual) begin
                    to_phase(250);
                    set_manual(1'b0);
                end
                wait_state(1'b1, 1'b0, WAKE_CYCLES + FREEZE_EDGES + 10, "held code");
                if (track) begin
                    searches(1);
                end else begin
                    clock_cycles(2 * background_cycles(period));
                    if (cal_en !== 1'b0) fail("searched with track low");
                end
                expect_code(13, "code after track changed");
            end
        endcase
        set_track(1'b0);
        set_manual(1'b0);
        hold = 1'b0;
    endtask

    task automatic every_state();
        int last[7];
        int cases = 0;
        period = 2'd0;
        last   = '{2 * (FREEZE_EDGES + 2), 2 * WAKE_CYCLES, 2 * (FREEZE_EDGES - SYNC_CYCLES + 2),
                   2 * (background_cycles(period) - WAKE_CYCLES + 4), 2 * WAKE_CYCLES,
                   2 * (FREEZE_EDGES - SYNC_CYCLES + 2), 8};
        for (int p = 0; p < 7; p++) begin
            place_t place = place_t'(p);
            for (int c = 0; c < 4; c++) begin
                event_t cause = event_t'(c);
                for (int half = 0; half < last[p]; half++) begin
                    logic track_level = half % 2 || place == AT_BACKGROUND_WAKE_UP || place == AT_BACKGROUND_SEARCH;
                    change(place, cause, half, track_level);
                    cases++;
                end
            end
        end
        summary.push_back($sformatf("every state: %0d resets, mode changes and manual entries", cases));
    endtask

    int  phases[6];
    real offsets[5];
    int  widths[3];
    real first_targets[3];
    real second_targets[3];

    int runs = 0;

    initial begin
        phases         = '{125, 250, 375, 625, 750, 875};
        offsets        = '{0.0, 0.1875, -0.1875, 0.8125, -1.3125};
        widths         = '{300, 2700, 7300};
        first_targets  = '{27.9, 3.2, 18.6};
        second_targets = '{13.3, 6.6, 27.9};

        // the two cases of the keep rule at either side of a half step
        calibrate(13.3, 0.0, 250);
        calibrate(13.7, 0.0, 250);

        // the grid lies on odd multiples of 1/32 and the offsets on multiples of 1/16, so that
        // no sum falls on a tie at x.5
        for (int step = -47; step <= 1041; step += 2)
            foreach (offsets[o]) begin
                calibrate(step / 32.0, offsets[o], phases[runs % 6]);
                runs++;
            end

        // reset in every half cycle of a calibration and after it, shorter and longer than a trial
        for (int half = 0; half < 2 * (FREEZE_EDGES + 3); half++)
            foreach (widths[w])
                interrupt(half, widths[w], first_targets[(half + w) % 3], second_targets[(half + w) % 3], offsets[(half + 2 * w) % 5]);

        label = "sweep";
        foreach (expected_hits[c])
            if (expected_hits[c] == 0) fail($sformatf("no calibration ended on code %0d", c));

        // tracking and manual modes
        moves_and_hold();
        boundary_noise(400);
        drift();
        manual_words();
        manual_then_search(1'b0);
        manual_then_search(1'b1);
        every_state();
        period_changes();
        for (int setting = 0; setting < 4; setting++)
            background_period(2'(setting), setting == 3 ? 2 : 3);

        foreach (summary[s]) $display("%s", summary[s]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
