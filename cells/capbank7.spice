.subckt capbank7 top sw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss
* Across the inner nodes of a biquad both plates swing by the same small amount, so either
* node can take the switches. The sw node then carries the bottom plates and switch junctions,
* about 3 % of the bank, to vss alone.

* fixed part, 16 units of 7 cells
xfixed top sw sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=112 mult=112

* binary branches
* Each branch has two switches of one size: d closes it onto sw, and its complement n shorts an
* open branch's bottom plate to its own top plate. A shorted branch holds no charge, so one that
* closes moves only the charge of the inner nodes' small differential swing; held at vcm instead,
* an open branch would load one inner node alone. The two gates are driven in antiphase from
* the same bit, and with both channels near vcm (0.6 V) they cross at about vdd/2, where neither
* conducts, so the inner nodes are never shorted.
* 3.5 um of switch per 7 cells gives every branch of every bank the same ron*c,
* under 0.4 ns at slow_cold. Narrower fingers lose it to the narrow-width threshold rise.
xcap0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=7 mult=7
xswitch0 bottom0 d0 sw vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=1 ad=1.26 as=1.26 pd=7.72 ps=7.72
xhold0 bottom0 n0 top vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=1 ad=1.26 as=1.26 pd=7.72 ps=7.72
xcap1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=14 mult=14
xswitch1 bottom1 d1 sw vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=2 ad=0.63 as=1.26 pd=3.86 ps=7.72
xhold1 bottom1 n1 top vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=2 ad=0.63 as=1.26 pd=3.86 ps=7.72
xcap2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=28 mult=28
xswitch2 bottom2 d2 sw vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=4 ad=0.63 as=0.945 pd=3.86 ps=5.79
xhold2 bottom2 n2 top vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=4 ad=0.63 as=0.945 pd=3.86 ps=5.79
xcap3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xswitch3 bottom3 d3 sw vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=8 ad=0.63 as=0.7875 pd=3.86 ps=4.825
xhold3 bottom3 n3 top vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=8 ad=0.63 as=0.7875 pd=3.86 ps=4.825
xcap4 top bottom4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=112 mult=112
xswitch4 bottom4 d4 sw vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=16 ad=0.63 as=0.7088 pd=3.86 ps=4.343
xhold4 bottom4 n4 top vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=16 ad=0.63 as=0.7088 pd=3.86 ps=4.343

.ends capbank7
