.subckt capbank2 top sw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 hold vss

* fixed part, 16 units of 2 cells
xfixed top sw sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=32 mult=32

* binary branches
* Each branch has two switches of one size: d closes it onto sw, the virtual ground, and its
* complement n holds an open branch's bottom plate at hold, a buffered copy of vcm's level
* (cells/holdbuf.spice). The virtual ground sits at vcm too, so a branch that closes under
* signal moves almost no charge. An open branch then loads the op-amp output with its whole
* value, most at code 0.
* 1 um of switch per 2 cells gives every branch of every bank the same ron*c,
* under 0.4 ns at slow_cold. Narrower fingers lose it to the narrow-width threshold rise.
xcap0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2 mult=2
xswitch0 bottom0 d0 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xhold0 bottom0 n0 hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xcap1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4 mult=4
xswitch1 bottom1 d1 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.18 as=0.36 pd=1.36 ps=2.72
xhold1 bottom1 n1 hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.18 as=0.36 pd=1.36 ps=2.72
xcap2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8 mult=8
xswitch2 bottom2 d2 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.18 as=0.27 pd=1.36 ps=2.04
xhold2 bottom2 n2 hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.18 as=0.27 pd=1.36 ps=2.04
xcap3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16 mult=16
xswitch3 bottom3 d3 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.18 as=0.225 pd=1.36 ps=1.7
xhold3 bottom3 n3 hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.18 as=0.225 pd=1.36 ps=1.7
xcap4 top bottom4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=32 mult=32
xswitch4 bottom4 d4 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.18 as=0.2025 pd=1.36 ps=1.53
xhold4 bottom4 n4 hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.18 as=0.2025 pd=1.36 ps=1.53

.ends capbank2
