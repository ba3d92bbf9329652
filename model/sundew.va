`include "constants.vams"
`include "disciplines.vams"

// smooth switch state, 0 open and 1 closed
`define closed(v, level, width) (0.5 * (1 + tanh(((v) - (level)) / (width))))

// code from the five bit levels
`define code_of(vdd) (16 * `closed(V(d4), vdd / 2, vdd / 50) + 8 * `closed(V(d3), vdd / 2, vdd / 50) \
    + 4 * `closed(V(d2), vdd / 2, vdd / 50) + 2 * `closed(V(d1), vdd / 2, vdd / 50) \
    + `closed(V(d0), vdd / 2, vdd / 50))


module sundew_opamp(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical dm;

    parameter real a0 = 1600 from (1:inf);
    parameter real gbw = 8e6 from (0:inf);
    parameter real vos = 0;
    parameter real cin = 0 from [0:inf);
    parameter real rout = 10 from (0:inf);

    analog begin
        // differential output, one pole at gbw / a0
        I(dm) <+ V(dm) - a0 * (V(inp, inn) + vos);
        I(dm) <+ ddt(a0 / (`M_TWO_PI * gbw) * V(dm));

        // outputs about vcm
        I(outp) <+ (V(outp) - V(vcm) - V(dm) / 2) / rout;
        I(outn) <+ (V(outn) - V(vcm) + V(dm) / 2) / rout;

        // input pair
        I(inp) <+ ddt(cin * V(inp));
        I(inn) <+ ddt(cin * V(inn));
    end
endmodule


// multiple-feedback network of one biquad, op-amp apart
module sundew_biquad(inp, inn, outp, outn, vp, vm, d4, d3, d2, d1, d0);
    inout inp, inn, outp, outn, vp, vm, d4, d3, d2, d1, d0;
    electrical inp, inn, outp, outn, vp, vm, d4, d3, d2, d1, d0;
    electrical xp, xn;

    // r1, r2, r3 in unit segments (w = 0.35, l = 54 um), each segment counted by its resistance
    // against the unit's, and cells a unit of c1/2 and c2
    parameter real n1 = 6 from (0:inf);
    parameter real n2 = 24 from (0:inf);
    parameter real n3 = 2 from (0:inf);
    parameter integer k1 = 7 from [1:inf);
    parameter integer k2 = 2 from [1:inf);

    // unit segment and its capacitance to vss
    parameter real rseg = 33e3 from (0:inf);
    parameter real cseg = 0 from [0:inf);

    // each bank: top to switch side, top to vss and switch side to vss, fixed part and per closed cell
    parameter real cunit = 26.6e-15 from (0:inf);
    parameter real c1_fixed = 0;
    parameter real c1_top = 0;
    parameter real c1_top_cell = 0;
    parameter real c1_sw = 0;
    parameter real c1_sw_cell = 0;
    parameter real c2_fixed = 0;
    parameter real c2_top = 0;
    parameter real c2_top_cell = 0;
    parameter real c2_sw = 0;
    parameter real c2_sw_cell = 0;

    // wiring estimates of the cell
    parameter real cwire_x = 20e-15 from [0:inf);
    parameter real cwire_vg = 15e-15 from [0:inf);
    parameter real cwire_out = 25e-15 from [0:inf);

    parameter real vdd = 1.8 from (0:inf);

    real code, cells1, cells2, r1, r2, r3, c1, c2, cx_top, cx_sw, cout, cvg, fourkt;

    analog begin
        code = `code_of(vdd);
        cells1 = k1 * (16 + code);
        cells2 = k2 * (16 + code);

        r1 = n1 * rseg;
        r2 = n2 * rseg;
        r3 = n3 * rseg;
        c1 = c1_fixed + cunit * cells1;
        c2 = c2_fixed + cunit * cells2;
        cx_top = c1_top + c1_top_cell * cells1 + cwire_x + (n1 + n2 + n3) * cseg / 2;
        cx_sw = c1_sw + c1_sw_cell * cells1 + cwire_x + (n1 + n2 + n3) * cseg / 2;
        cout = c2_top + c2_top_cell * cells2 + cwire_out + n2 * cseg / 2;
        cvg = c2_sw + c2_sw_cell * cells2 + cwire_vg + n3 * cseg / 2;
        fourkt = 4 * `P_K * $temperature;

        // r1 from the input, r2 from the output, r3 to the virtual ground
        I(inp, xp) <+ V(inp, xp) / r1 + white_noise(fourkt / r1, "r1");
        I(inn, xn) <+ V(inn, xn) / r1 + white_noise(fourkt / r1, "r1");
        I(outp, xp) <+ V(outp, xp) / r2 + white_noise(fourkt / r2, "r2");
        I(outn, xn) <+ V(outn, xn) / r2 + white_noise(fourkt / r2, "r2");
        I(xp, vm) <+ V(xp, vm) / r3 + white_noise(fourkt / r3, "r3");
        I(xn, vp) <+ V(xn, vp) / r3 + white_noise(fourkt / r3, "r3");

        // c2 from each output to its virtual ground, c1/2 across the inner nodes (switches on xn)
        I(outp, vm) <+ ddt(c2 * V(outp, vm));
        I(outn, vp) <+ ddt(c2 * V(outn, vp));
        I(xp, xn) <+ ddt(c1 * V(xp, xn));

        // parasitics to vss
        I(xp) <+ ddt(cx_top * V(xp));
        I(xn) <+ ddt(cx_sw * V(xn));
        I(outp) <+ ddt(cout * V(outp));
        I(outn) <+ ddt(cout * V(outn));
        I(vm) <+ ddt(cvg * V(vm));
        I(vp) <+ ddt(cvg * V(vp));
        I(inp) <+ ddt(n1 * cseg / 2 * V(inp));
        I(inn) <+ ddt(n1 * cseg / 2 * V(inn));
    end
endmodule


// integrator network of the replica, op-amp apart
module sundew_replica(rinp, rinn, thp, thn, outp, outn, vp, vm, rst, d4, d3, d2, d1, d0);
    inout rinp, rinn, thp, thn, outp, outn, vp, vm, rst, d4, d3, d2, d1, d0;
    electrical rinp, rinn, thp, thn, outp, outn, vp, vm, rst, d4, d3, d2, d1, d0;
    electrical platep, platen;

    parameter real nseg = 93 from (0:inf);
    parameter real rseg = 33e3 from (0:inf);

    // 15.5 + D units of two cells
    parameter real cunit = 26.6e-15 from (0:inf);
    parameter real c_fixed = 0;

    parameter real ron = 1e3 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);

    real code, rin, crep, reset, ramp;

    analog begin
        code = `code_of(vdd);
        rin = nseg * rseg;
        crep = c_fixed + cunit * (31 + 2 * code);

        // break before make: the reset switches act near 0.7 vdd and the ramp switches near 0.3 vdd
        reset = `closed(V(rst), 0.7 * vdd, vdd / 50);
        ramp = 1 - `closed(V(rst), 0.3 * vdd, vdd / 50);

        // rinn feeds the inverting input of outp, so outp rises during the ramp
        I(rinn, vm) <+ V(rinn, vm) / rin;
        I(rinp, vp) <+ V(rinp, vp) / rin;

        // integrating capacitors, switch side on the virtual grounds
        I(platep, vm) <+ ddt(crep * V(platep, vm));
        I(platen, vp) <+ ddt(crep * V(platen, vp));

        // reset: the op-amp buffers its own offset while the plates take the threshold taps,
        // so each capacitor stores the threshold together with the offset
        I(outp, vm) <+ (reset / ron + 1e-12) * V(outp, vm);
        I(outn, vp) <+ (reset / ron + 1e-12) * V(outn, vp);
        I(platep, thn) <+ (reset / ron + 1e-12) * V(platep, thn);
        I(platen, thp) <+ (reset / ron + 1e-12) * V(platen, thp);

        // ramp: plates on the outputs
        I(platep, outp) <+ (ramp / ron + 1e-12) * V(platep, outp);
        I(platen, outn) <+ (ramp / ron + 1e-12) * V(platen, outn);
    end
endmodule


// track while clk is low, hold while it is high, then the sign of the held difference less vos
module sundew_comparator(inp, inn, clk, q);
    inout inp, inn, clk, q;
    electrical inp, inn, clk, q;
    electrical held;

    parameter real vos = 0;
    parameter real ttrack = 2e-9 from (0:inf);
    parameter real vresolve = 50e-6 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);

    real track;

    analog begin
        track = 1 - `closed(V(clk), vdd / 2, vdd / 50);

        I(held) <+ (track + 1e-9) * (V(held) - V(inp, inn));
        I(held) <+ ddt(ttrack * V(held));

        I(q) <+ (V(q) - vdd * `closed(V(held), vos, vresolve)) / rout;
    end
endmodule
