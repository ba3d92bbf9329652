.subckt capbank14 top sw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss
* Across the inner nodes of a biquad both plates swing by the same small amount, so either
* node can take the switches. The sw node then carries the bottom plates and switch junctions,
* about 3 % of the bank, to vss alone.

* fixed part, 16 units of 14 cells
xfixed top sw sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=224 mult=224

* binary branches
* Each branch has two switches of one size: d closes it onto sw, and its complement n shorts an
* open branch's bottom plate to its own top plate. A shorted branch holds no charge, so one that
* closes moves only the charge of the inner nodes' small differential swing; held at vcm instead,
* an open branch would load one inner node alone. The two gates are driven in antiphase from
* the same bit, and with both channels near vcm (0.6 V) they cross at about vdd/2, where neither
* conducts, so the inner nodes are never shorted.
* 7 um of switch per 14 cells gives every branch of every bank the same ron*c,
* under 0.4 ns at slow_cold. Narrower fingers lose it to the narrow-width threshold rise.
xcap0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=14 mult=14
xswitch0 bottom0 d0 sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=1 ad=2.52 as=2.52 pd=14.72 ps=14.72
xhold0 bottom0 n0 top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=1 ad=2.52 as=2.52 pd=14.72 ps=14.72
xcap1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=28 mult=28
xswitch1 bottom1 d1 sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=2 ad=1.26 as=2.52 pd=7.36 ps=14.72
xhold1 bottom1 n1 top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=2 ad=1.26 as=2.52 pd=7.36 ps=14.72
xcap2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xswitch2 bottom2 d2 sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=4 ad=1.26 as=1.89 pd=7.36 ps=11.04
xhold2 bottom2 n2 top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=4 ad=1.26 as=1.89 pd=7.36 ps=11.04
xcap3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=112 mult=112
xswitch3 bottom3 d3 sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=8 ad=1.26 as=1.575 pd=7.36 ps=9.2
xhold3 bottom3 n3 top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=8 ad=1.26 as=1.575 pd=7.36 ps=9.2
xcap4 top bottom4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=224 mult=224
xswitch4 bottom4 d4 sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=16 ad=1.26 as=1.418 pd=7.36 ps=8.28
xhold4 bottom4 n4 top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=16 ad=1.26 as=1.418 pd=7.36 ps=8.28

.ends capbank14
