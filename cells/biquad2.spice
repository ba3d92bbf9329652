.subckt biquad2 inp inn outp outn vcm hold ib d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd vss
xop vp vm outp outn vcm ib vdd vss opamp
xnet inp inn outp outn vp vm hold d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss biquad2_net
.ends biquad2

* passive network of the second biquad, apart from its op-amp so that a loop probe can
* be placed between them
.subckt biquad2_net inp inn outp outn vp vm hold d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss

* two segments in series, of r1 and r2 and of r3
* The lengths predistort the network against the op-amp (64 dB, 8.4 MHz), which raises q and
* lowers f0, and the banks' bottom plates on the inner nodes, which raise q (doc/design_notes.md):
* r3/r2 = 0.921 against 0.667 sets q 3.5 % under the counts' 1.309 alone, r2 r3 sets f0 3.9 %
* over, tuned with the drawn banks' extraction, and r1, r2 share one length for r2/r1 = 1.
.subckt biquad2_pair a b vss
xa a m vss sky130_fd_pr__res_high_po w=0.35 l=44.05
xb m b vss sky130_fd_pr__res_high_po w=0.35 l=44.05
.ends biquad2_pair
.subckt biquad2_pair3 a b vss
xa a m vss sky130_fd_pr__res_high_po w=0.35 l=61.2
xb m b vss sky130_fd_pr__res_high_po w=0.35 l=61.2
.ends biquad2_pair3

* r1 and r2, 6 segments each: unity gain
xr1p1 inp r1p1 vss biquad2_pair
xr1p2 r1p1 r1p2 vss biquad2_pair
xr1p3 r1p2 xp vss biquad2_pair
xr1n1 inn r1n1 vss biquad2_pair
xr1n2 r1n1 r1n2 vss biquad2_pair
xr1n3 r1n2 xn vss biquad2_pair
xr2p1 outp r2p1 vss biquad2_pair
xr2p2 r2p1 r2p2 vss biquad2_pair
xr2p3 r2p2 xp vss biquad2_pair
xr2n1 outn r2n1 vss biquad2_pair
xr2n2 r2n1 r2n2 vss biquad2_pair
xr2n3 r2n2 xn vss biquad2_pair

* r3, 4 long segments
xr3p1 xp r3p1 vss biquad2_pair3
xr3p2 r3p1 vm vss biquad2_pair3
xr3n1 xn r3n1 vss biquad2_pair3
xr3n2 r3n1 vp vss biquad2_pair3

* c2 from each output to its virtual ground, 2 cells a unit
xc2p outp vm d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 hold vss capbank2
xc2n outn vp d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 hold vss capbank2

* c1/2 across the inner nodes, 14 cells a unit: c1 = 14 c2, q = 1.31 with the r3 above
xc1 xp xn d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss capbank14

cwire_xp xp vss 20f $ estimate
cwire_xn xn vss 20f $ estimate
cwire_vm vm vss 15f $ estimate
cwire_vp vp vss 15f $ estimate
cwire_outp outp vss 25f $ estimate
cwire_outn outn vss 25f $ estimate

.ends biquad2_net
