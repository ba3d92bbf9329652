`timescale 1ns / 1ps

// one input and one output vector for ngspice's d_cosim; the first node of each
// vector in the deck is the most significant bit
module sundew_cal_cosim (
    input  logic [12:0] in,
    output logic [13:0] out
);

    logic [4:0] fcode, rcode;
    logic       rep_rst, cmp_clk, cal_en, done;

    sundew_cal cal (
        .clk    (in[12]),
        .rst_n  (in[11]),
        .cmp_q  (in[10]),
        .track  (in[9]),
        .manual (in[8]),
        .hold   (in[7]),
        .period (in[6:5]),
        .code_in(in[4:0]),
        .fcode  (fcode),
        .rcode  (rcode),
        .rep_rst(rep_rst),
        .cmp_clk(cmp_clk),
        .cal_en (cal_en),
        .done   (done)
    );

    assign out = {fcode, rcode, rep_rst, cmp_clk, cal_en, done};

endmodule
