* test input: an outer cell with a nested segment
.subckt first a b vss
xs a b vss seg
.subckt seg a b vss
xa a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends seg
.ends first
