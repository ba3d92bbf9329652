* the schematic again, as a netlister writes it: other spacing, case and line breaks
.SUBCKT half inp out vdd vss
xload out out vss vss sky130_fd_pr__nfet_01v8   w=1 l=3
xinput out inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3 ad=4.79 as=4.79 pd=33.58 ps=33.58
.ENDS half
