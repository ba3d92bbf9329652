* test input: a nested definition left open
.subckt fourth a b vss
.subckt seg a b vss
xa a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends fourth
