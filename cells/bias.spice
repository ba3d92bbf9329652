.subckt bias ibias en ib_f1 ib_f2 ib_rep ib_cmp ib_hold vdd vss

* reference diode
* long devices for output resistance and matching; 0.17 V overdrive leaves 0.4 V compliance
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter op-amps, always on
xmirror_f1 ib_f1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_f2 ib_f2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hold buffer of the banks' open plates, always on
xmirror_hold ib_hold ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica and comparator, cut by en
xmirror_rep rep_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_rep ib_rep en rep_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_cmp cmp_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_cmp ib_cmp en cmp_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimate
cwire_ibias ibias vss 20f
cwire_f1 ib_f1 vss 50f
cwire_f2 ib_f2 vss 50f
cwire_rep ib_rep vss 50f
cwire_cmp ib_cmp vss 50f
cwire_hold ib_hold vss 50f
.ends
