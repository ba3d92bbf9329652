* test input: another cell whose nested segment repeats the first one's body, spelled otherwise
.subckt third a b vss
xs a b vss seg
.subckt SEG a b vss
xa  a b vss sky130_fd_pr__res_high_po w=0.35
+ l=10 $ the same length
.ends
.ends third
