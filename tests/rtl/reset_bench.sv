`timescale 1ns / 1ps

module reset_bench;

    localparam int PERIOD = 1000;
    localparam int PARTS  = 2;

    // every register and input starts unknown, as at power-up; part 0 is reset with its mode
    // pins low, part 1 with manual and track high
    logic             clk = 1'b0;
    logic             rst_n;
    logic [PARTS-1:0] track, manual, hold;
    logic [1:0]       period [PARTS];
    logic [4:0]       code_in [PARTS];

    for (genvar p = 0; p < PARTS; p++) begin : part
        logic       cmp_q;
        logic [4:0] code, rcode;
        logic       rep_rst, cmp_clk, cal_en, done;

        sundew_cal dut (
            .clk    (clk),
            .rst_n  (rst_n),
            .cmp_q  (cmp_q),
            .track  (track[p]),
            .period (period[p]),
            .manual (manual[p]),
            .code_in(code_in[p]),
            .hold   (hold[p]),
            .fcode  (code),
            .rcode  (rcode),
            .rep_rst(rep_rst),
            .cmp_clk(cmp_clk),
            .cal_en (cal_en),
            .done   (done)
        );

        replica_comparator #(.PERIOD_NS(PERIOD)) model (
            .code   (rcode),
            .rep_rst(rep_rst),
            .cmp_clk(cmp_clk),
            .cmp_q  (cmp_q)
        );
    end

    // the clock starts with the reset, since an if on an unknown rst_n takes the released branch
    // and would let a clock edge set a register that the reset leaves unknown
    bit clocked = 1'b0;

    always #(PERIOD / 2) if (clocked) clk = ~clk;

    wire [13:0] outputs [PARTS];
    assign outputs[0] = {part[0].code, part[0].rcode, part[0].rep_rst, part[0].cmp_clk, part[0].cal_en, part[0].done};
    assign outputs[1] = {part[1].code, part[1].rcode, part[1].rep_rst, part[1].cmp_clk, part[1].cal_en, part[1].done};

    int unknown_outputs = 0;
    int samples = 0;
    bit watching = 1'b0;

    // each output bit that is x or z counts once a sample
    task automatic sample();
        samples++;
        for (int p = 0; p < PARTS; p++)
            for (int i = 0; i < 14; i++)
                if (outputs[p][i] === 1'bx || outputs[p][i] === 1'bz) unknown_outputs++;
    endtask

    always @(clk) if (watching) begin
        #1;
        sample();
    end

    always @(outputs[0] or outputs[1]) if (watching) begin
        #0;
        sample();
    end

    task automatic wait_done(input int p, input int limit);
        int cycles = 0;
        while (outputs[p][0] !== 1'b1 && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    initial begin
        #3700;
        track      = 2'b10;
        manual     = 2'b10;
        hold       = 2'b00;
        period     = '{2'd0, 2'd0};
        code_in    = '{5'd0, 5'd6};
        rst_n      = 1'b0;
        #1;
        clocked  = 1'b1;
        watching = 1'b1;
        sample();

        #20250;
        rst_n = 1'b1;
        wait_done(0, 80);
        #10000;

        // part 1 leaves manual mode: wake-up, a first search, then a background search
        manual[1] = 1'b0;
        #1000;
        wait_done(1, 80);
        #100000;

        // no figure unless the outputs were watched through the run and both parts calibrated
        if (samples < 100) $display("only %0d samples", samples);
        else if (part[0].done !== 1'b1 || part[1].done !== 1'b1) $display("done %b %b", part[0].done, part[1].done);
        else $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
