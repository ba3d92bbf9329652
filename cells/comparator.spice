.subckt comparator inp inn clk ib q vdd vss

* bias mirror
* the bias tree sinks 2 uA from ib; with ib cut the gate floats to vdd and the tail is off
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.44 as=0.72 pd=8.72 ps=4.36
* 10 uA tail, never switched
* the tail current runs through reset into the reset switches, so the tail stays near 1.2 V and the
* pair's channel charge is not pulled from the inputs at either clock edge; a tail clocked at its
* gate moved the calibration two codes (doc/design_notes.md)
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 mult=5 ad=0.864 as=0.72 pd=5.232 ps=4.36

* input pair
* 400 um2 a device for sigma(vos) near 0.77 mV; wide and short for weak inversion, whose gain
* divides the latch's offset; the body sits on tail for headroom at 0.6 V input
* four fingers of 25 um each, common-centroid in two rows (ABBA over BAAB)
xpair_p inner_m inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 m=4 mult=4 ad=4.5 as=4.5 pd=25.36 ps=25.36
xpair_n inner_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 m=4 mult=4 ad=4.5 as=4.5 pd=25.36 ps=25.36
* row-end dummies, off with the gate at vdd; two on each inner node keep the two loads equal
xdummy_m inner_m vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 m=2 mult=2 ad=4.5 as=9 pd=25.36 ps=50.72
xdummy_p inner_p vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 m=2 mult=2 ad=4.5 as=9 pd=25.36 ps=50.72

* regenerative latch
* nfets only, so the pair stays saturated up to the decision at about one nfet threshold; a
* pfet pair stacked above them would put the input pair in triode under the 1.2 V tail
xlatch_p inner_p inner_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.44 as=0.72 pd=8.72 ps=4.36
xlatch_m inner_m inner_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.44 as=0.72 pd=8.72 ps=4.36

* reset to vss while clk is low
* weak on purpose: a fast reset of the winning node kicks the inputs by over 150 mV, with the
* tail clocked as without (163 mV common-mode at 1 um by 0.15 um)
xreset_p inner_p clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xreset_m inner_m clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* clock inverter
xclock_p clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xclock_n clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72

* sr latch
* the winning inner node only reaches the tail (about 1 V at fast_hot), so it sets the latch
* through a strong nfet against weak keeper inverters; both inner nodes low hold the state
xset state_bar inner_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
xclear state inner_m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
xkeep_state_p state state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xkeep_state_n state state_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xkeep_bar_p state_bar state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xkeep_bar_n state_bar state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* output buffer
xout_p q state_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xout_n q state_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
* keeps state and state_bar equally loaded
xdummy_out_p dummy state vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xdummy_out_n dummy state vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72

* wiring comes from the extraction of layout/comparator.py
.ends
