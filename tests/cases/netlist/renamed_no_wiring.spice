* devices renamed but no extracted capacitance
.subckt half inp out vdd vss
X0 out inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3
X1 out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=3
.ends half
