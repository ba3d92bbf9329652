* test input: an .ends with no definition open
xa a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
