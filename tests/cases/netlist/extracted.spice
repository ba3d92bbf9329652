* half, extracted by Magic
.subckt half inp out vdd vss
X0 out inp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=4.79 pd=33.58 as=4.79 ps=33.58 w=16.5 l=3
X1 out out vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=3
Cw0 inp vdd 1.2e-15
Cw1 out vss 3.4e-15
.ends half
