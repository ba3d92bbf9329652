.subckt biquad1 inp inn outp outn vcm hold ib d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd vss
xop vp vm outp outn vcm ib vdd vss opamp
xnet inp inn outp outn vp vm hold d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss biquad1_net
.ends biquad1

* passive network of the first biquad, apart from its op-amp so that a loop probe can
* be placed between them
.subckt biquad1_net inp inn outp outn vp vm hold d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss

* two segments in series, of r1 and r2 and of r3
* The lengths predistort the network against the op-amp (64 dB, 8.4 MHz), which raises q and
* lowers f0, and the banks' bottom plates on the inner nodes, which raise q (doc/design_notes.md):
* r3/r2 = 0.0652 against 0.0833 sets q 5.5 % under the counts' 0.539 alone, r2 r3 sets f0 4.7 %
* over, tuned with the drawn banks' extraction, and r1, r2 share one length for r2/r1 = 4.
.subckt biquad1_pair a b vss
xa a m vss sky130_fd_pr__res_high_po w=0.35 l=58.4
xb m b vss sky130_fd_pr__res_high_po w=0.35 l=58.4
.ends biquad1_pair
.subckt biquad1_pair3 a b vss
xa a m vss sky130_fd_pr__res_high_po w=0.35 l=45.5
xb m b vss sky130_fd_pr__res_high_po w=0.35 l=45.5
.ends biquad1_pair3

* r1, 6 segments: gain r2/r1 = 4
xr1p1 inp r1p1 vss biquad1_pair
xr1p2 r1p1 r1p2 vss biquad1_pair
xr1p3 r1p2 xp vss biquad1_pair
xr1n1 inn r1n1 vss biquad1_pair
xr1n2 r1n1 r1n2 vss biquad1_pair
xr1n3 r1n2 xn vss biquad1_pair

* r2, 24 segments
xr2p1 outp r2p1 vss biquad1_pair
xr2p2 r2p1 r2p2 vss biquad1_pair
xr2p3 r2p2 r2p3 vss biquad1_pair
xr2p4 r2p3 r2p4 vss biquad1_pair
xr2p5 r2p4 r2p5 vss biquad1_pair
xr2p6 r2p5 r2p6 vss biquad1_pair
xr2p7 r2p6 r2p7 vss biquad1_pair
xr2p8 r2p7 r2p8 vss biquad1_pair
xr2p9 r2p8 r2p9 vss biquad1_pair
xr2p10 r2p9 r2p10 vss biquad1_pair
xr2p11 r2p10 r2p11 vss biquad1_pair
xr2p12 r2p11 xp vss biquad1_pair
xr2n1 outn r2n1 vss biquad1_pair
xr2n2 r2n1 r2n2 vss biquad1_pair
xr2n3 r2n2 r2n3 vss biquad1_pair
xr2n4 r2n3 r2n4 vss biquad1_pair
xr2n5 r2n4 r2n5 vss biquad1_pair
xr2n6 r2n5 r2n6 vss biquad1_pair
xr2n7 r2n6 r2n7 vss biquad1_pair
xr2n8 r2n7 r2n8 vss biquad1_pair
xr2n9 r2n8 r2n9 vss biquad1_pair
xr2n10 r2n9 r2n10 vss biquad1_pair
xr2n11 r2n10 r2n11 vss biquad1_pair
xr2n12 r2n11 xn vss biquad1_pair

* r3, 2 short segments
xr3p xp vm vss biquad1_pair3
xr3n xn vp vss biquad1_pair3

* c2 from each output to its virtual ground, 2 cells a unit
xc2p outp vm d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 hold vss capbank2
xc2n outn vp d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 hold vss capbank2

* c1/2 across the inner nodes, 7 cells a unit: c1 = 7 c2, q = 0.54 with the r3 above
xc1 xp xn d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss capbank7

cwire_xp xp vss 20f $ estimate
cwire_xn xn vss 20f $ estimate
cwire_vm vm vss 15f $ estimate
cwire_vp vp vss 15f $ estimate
cwire_outp outp vss 25f $ estimate
cwire_outn outn vss 25f $ estimate

.ends biquad1_net
