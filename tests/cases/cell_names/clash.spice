* test input: another cell whose nested segment has the same name and another length
.subckt second a b vss
xs a b vss seg
.subckt seg a b vss
xa a b vss sky130_fd_pr__res_high_po w=0.35 l=12
.ends seg
.ends second
