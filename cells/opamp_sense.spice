.subckt opamp_sense outp outn sense vss
* 1.08 MOhm a side in 12 straight segments
* Magic extracts a drawn 0.35 um res_high_po under the name of its 0.35 um model, so the
* schematic names that model too; at this width both models give the same resistance.
xsense_p1 outp sense_p1 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p4 sense_p3 sense_p4 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p5 sense_p4 sense_p5 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p6 sense_p5 sense_p6 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p7 sense_p6 sense_p7 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p8 sense_p7 sense_p8 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p9 sense_p8 sense_p9 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p10 sense_p9 sense_p10 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p11 sense_p10 sense_p11 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_p12 sense_p11 sense vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n1 outn sense_n1 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n4 sense_n3 sense_n4 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n5 sense_n4 sense_n5 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n6 sense_n5 sense_n6 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n7 sense_n6 sense_n7 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n8 sense_n7 sense_n8 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n9 sense_n8 sense_n9 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n10 sense_n9 sense_n10 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n11 sense_n10 sense_n11 vss sky130_fd_pr__res_high_po_0p35 l=89.11
xsense_n12 sense_n11 sense vss sky130_fd_pr__res_high_po_0p35 l=89.11
* The bypass keeps the sense pole out of the common-mode loop.
xbypass_p outp sense sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16 mult=16
xbypass_n outn sense sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16 mult=16
.ends opamp_sense
