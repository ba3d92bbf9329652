.subckt capbank_rep top sw d4 d3 d2 d1 d0 vdd vss

* fixed part, 15.5 units of 2 cells
xfixed top sw sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=31 mult=31

* binary branches
* 1 um of switch per 2 cells gives every branch of every bank the same ron*c,
* under 0.4 ns at slow_cold. Narrower fingers lose it to the narrow-width threshold rise.
xcap0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2 mult=2
xswitch0 bottom0 d0 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xcap1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4 mult=4
xswitch1 bottom1 d1 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.18 as=0.36 pd=1.36 ps=2.72
xcap2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8 mult=8
xswitch2 bottom2 d2 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.18 as=0.27 pd=1.36 ps=2.04
xcap3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16 mult=16
xswitch3 bottom3 d3 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.18 as=0.225 pd=1.36 ps=1.7
xcap4 top bottom4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=32 mult=32
xswitch4 bottom4 d4 sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.18 as=0.2025 pd=1.36 ps=1.53

* open branches held at vdd
* The top plates follow the ramp. A floating bottom plate would follow it down to about vss,
* where the open switch clamps it and passes charge into the virtual ground. Long pfets keep
* the leakage into a closed branch small.
xpull0 bottom0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpull1 bottom1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpull2 bottom2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpull3 bottom3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpull4 bottom4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

.ends capbank_rep
