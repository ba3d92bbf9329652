* test input: a definition still open at the end of the file
.subckt fifth a b vss
xa a b vss sky130_fd_pr__res_high_po w=0.35 l=10
