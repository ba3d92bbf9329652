`timescale 1ns / 1ps

module reset_bench;

    localparam int PERIOD = 1000;

    // every register and input starts unknown, as at power-up
    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q;
    logic [4:0] code, rcode;
    logic       track, manual, hold;
    logic [1:0] period;
    logic [4:0] code_in;
    logic       rep_rst, cmp_clk, cal_en, done;

    sundew_cal dut (.fcode(code), .*);

    replica_comparator #(.PERIOD_NS(PERIOD)) model (
        .code   (rcode),
        .rep_rst(rep_rst),
        .cmp_clk(cmp_clk),
        .cmp_q  (cmp_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;
    bit watching = 1'b0;

    // each output bit that is x or z counts once a sample
    task automatic sample();
        logic [13:0] outputs = {code, rcode, rep_rst, cmp_clk, cal_en, done};
        samples++;
        for (int i = 0; i < 14; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    endtask

    always @(clk) if (watching) begin
        #1;
        sample();
    end

    always @(code or rcode or rep_rst or cmp_clk or cal_en or done) if (watching) begin
        #0;
        sample();
    end

    initial begin
        #3700;
        {track, manual, hold, period, code_in} = '0;
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        sample();

        #20250;
        rst_n = 1'b1;
        while (done !== 1'b1 && $time < 80000) @(negedge clk);
        #10000;

        // no figure unless the outputs were watched through the run
        if (samples < 100) $display("only %0d samples", samples);
        else $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
