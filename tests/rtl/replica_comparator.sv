`timescale 1ns / 1ps

module replica_comparator #(
    parameter real PERIOD_NS   = 1000.0,
    parameter int  RAMP_CYCLES = 4,
    parameter real DECISION_NS = 5.0
) (
    input  logic [4:0] code,
    input  logic       rep_rst,
    input  logic       cmp_clk,
    output logic       cmp_q
);

    // set by the bench, all in filter LSB; spread is the half-width of an offset drawn afresh
    // for each trial from seed
    real target = 13.0;
    real offset = 0.0;
    real spread = 0.0;
    int  seed   = 1;

    // replica: ramps from the release of its reset, with the code applied then
    real        ramp_start = 0.0;
    logic [4:0] ramp_code;
    bit         ramping = 1'b0;

    always @(negedge rep_rst) begin
        ramp_start = $realtime;
        ramp_code  = code;
        ramping    = 1'b1;
    end

    always @(posedge rep_rst) ramping = 1'b0;

    // the ramp carries 16 + target units of charge after the planned count of cycles, and the
    // trial is kept while the replica's 15.5 + code units have not caught up with it
    function automatic real charge_now();
        if (!ramping) return 0.0;
        return ($realtime - ramp_start) / (RAMP_CYCLES * PERIOD_NS) * (16.0 + target);
    endfunction

    // uniform within +-spread, on a grid of 1/4096 of it
    function automatic real drawn_offset();
        if (spread == 0.0) return offset;
        return offset + spread * ($random(seed) % 4096) / 4096.0;
    endfunction

    // comparator: decides on the strobe's rising edge and holds until the next one
    always @(posedge cmp_clk) cmp_q <= #(DECISION_NS) charge_now() + drawn_offset() > 15.5 + ramp_code;

endmodule
