`timescale 1ns / 1ps

module cal_bench;

    localparam int         PERIOD       = 1000;
    localparam int         RAMP_CYCLES  = 4;
    localparam int         TRIALS       = 5;
    localparam int         SYNC_CYCLES  = 2;
    localparam logic [4:0] D0           = 5'd13;
    // rising edges from rst_n release to done, which follows on the falling edge after the last
    localparam int         FREEZE_EDGES = SYNC_CYCLES + TRIALS * (RAMP_CYCLES + 1);

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q;
    logic [4:0] code, rcode;
    logic track = 0, manual = 0, hold = 0;
    logic [1:0] period = 0;
    logic [4:0] code_in = 0;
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
    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        if ($realtime == reset_rise) fail("strobe on a rep_rst rising edge");
        if (rep_rst !== 1'b0) fail("strobe with the replica in reset");
        if ($realtime != clk_rise) fail($sformatf("strobe at %0.1f ns, off a rising clock edge", $realtime));
        if ($realtime - model.ramp_start != RAMP_CYCLES * PERIOD)
            fail($sformatf("ramp of %0.1f ns", $realtime - model.ramp_start));
        if (code_change >= model.ramp_start) fail("code moved during the ramp");
    end

    // state sampled off the clock edges
    typedef enum {IN_RESET, SEARCHING, FROZEN} stage_t;
    stage_t     stage = IN_RESET;
    logic [4:0] frozen_code;
    int         released_rises;
    int         freeze_edges;
    bit         froze;

    always @(negedge rst_n) stage = IN_RESET;

    always @(posedge rst_n) begin
        stage          = SEARCHING;
        released_rises = rises;
        froze          = 1'b0;
    end

    always @(posedge done) begin
        if (rst_n === 1'b1 && stage == SEARCHING) begin
            stage        = FROZEN;
            frozen_code  = code;
            freeze_edges = rises - released_rises;
            froze        = 1'b1;
        end
    end

    task automatic sample();
        case (stage)
            IN_RESET: begin
                if (code !== D0) fail($sformatf("code %0d in reset, not D0", code));
                if (rep_rst !== 1'b1) fail("replica not in reset during reset");
                if (cmp_clk !== 1'b0) fail("strobe during reset");
                if (done !== 1'b0 || cal_en !== 1'b1) fail($sformatf("done %b cal_en %b in reset", done, cal_en));
            end
            SEARCHING: begin
                if (done !== 1'b0 || cal_en !== 1'b1) fail($sformatf("done %b cal_en %b while searching", done, cal_en));
                // reduction xor, as Icarus's $isunknown misreads a concatenation
                if ((^{code, rep_rst, cmp_clk}) === 1'bx) fail($sformatf("unknown output while searching: code %b rep_rst %b cmp_clk %b", code, rep_rst, cmp_clk));
            end
            FROZEN: begin
                if (code !== frozen_code) fail($sformatf("code moved from %0d to %0d after done", frozen_code, code));
                if (done !== 1'b1 || cal_en !== 1'b0) fail($sformatf("done %b cal_en %b after done", done, cal_en));
                if (rep_rst !== 1'b1 || cmp_clk !== 1'b0) fail($sformatf("rep_rst %b cmp_clk %b after done", rep_rst, cmp_clk));
            end
        endcase
    endtask

    always @(clk) begin
        #1;
        sample();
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

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
