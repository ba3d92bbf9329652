.subckt pair a b vdd
X0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
