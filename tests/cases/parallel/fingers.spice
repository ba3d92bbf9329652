* pair, extracted by Magic
.subckt pair a b tail top bot vdd
X0 a b tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.97 pd=16.86 as=1.5 ps=8 w=16.5 l=3
X1 tail b a vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=8 as=5.94 ps=33.72 w=16.5 l=3
X2 a b tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.97 pd=16.86 as=1.5 ps=8 w=8 l=3
X3 top bot sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X4 top bot sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X5 bot top sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X6 a m1 vdd sky130_fd_pr__res_high_po_0p35 l=26.46
X7 m1 b vdd sky130_fd_pr__res_high_po_0p35 l=26.46
Cw0 a vdd 1.2e-15
Cw1 b tail 3e-16
.ends pair
