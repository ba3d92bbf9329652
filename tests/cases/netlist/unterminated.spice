.subckt half inp out vdd vss
X0 out inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3
Cw0 inp vdd 1.2e-15
