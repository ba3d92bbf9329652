.subckt opamp_sense outp outn sense vss
* 1 MOhm a side
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.35 l=1080
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.35 l=1080
* The bypass keeps the sense pole out of the common-mode loop.
xbypass_p outp sense sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16 mult=16
xbypass_n outn sense sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16 mult=16

cwire_sense sense vss 5f
.ends opamp_sense
