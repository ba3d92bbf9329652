.subckt filter inp inn outp outn vcm hold ib_f1 ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd vss
* each biquad inverts, so the filter as a whole does not
x1 inp inn midp midn vcm hold ib_f1 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd vss biquad1
x2 midp midn outp outn vcm hold ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd vss biquad2
.ends filter
