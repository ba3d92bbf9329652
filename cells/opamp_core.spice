.subckt opamp_core inp inn outp outn sense vcm ib vdd vss

* bias mirror, 0.5 uA per pfet unit
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=4 mult=4 ad=1.44 as=1.44 pd=8.36 ps=8.36

* input pair, 6 uA tail
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=12 mult=12 ad=1.44 as=1.92 pd=8.36 ps=11.15
* 198 um2 a device, pair sigma(vos) about 1.1 mV, ABBA over BAAB
xinput_p first_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3 m=4 mult=4 ad=2.97 as=2.97 pd=16.86 ps=16.86
xinput_n first_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3 m=4 mult=4 ad=2.97 as=2.97 pd=16.86 ps=16.86
* row-end dummies, off
xdummy_p first_p vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3 m=2 mult=2 ad=2.97 as=5.94 pd=16.86 ps=33.72
xdummy_n first_n vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=3 m=2 mult=2 ad=2.97 as=5.94 pd=16.86 ps=33.72

* first-stage loads, 3 uA a side on a fixed bias: long and narrow for low flicker and low gm,
* since they set the first stage's noise; their gates are out of the common-mode loop
xload_p first_p load_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 m=2 mult=2 ad=0.54 as=0.27 pd=3.72 ps=1.86
xload_n first_n load_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 m=2 mult=2 ad=0.54 as=0.27 pd=3.72 ps=1.86
xload_diode load_bias load_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.54 as=0.54 pd=3.72 ps=3.72
xload_feed load_feed ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=3 mult=3 ad=1.44 as=1.92 pd=8.36 ps=11.15
xdummy_feed load_feed vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.44 as=2.88 pd=8.36 ps=16.72
* The release cuts the loads' bias once the output common mode nears vdd, so that outputs stuck
* there are pulled back by the pull-ups below; at vcm it only cascodes the feed. It is long so that
* it turns off gradually (at l = 2 the operating point fell back to a transient at slow_cold), and
* wide so that the feed keeps 0.19 V at slow_cold.
xrelease load_bias sense load_feed vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.88 as=2.88 pd=16.72 ps=16.72

* common-mode correction, 0.5 uA a side from the common-mode amplifier's diode
* 5 % wider than the diode: at balance they then also carry the 20 nA that the loads lose to
* their lower drain voltage, which would otherwise cost 5 mV of output common mode
xtrim_p first_p cm_feedback vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=12 ad=0.378 as=0.378 pd=2.82 ps=2.82
xtrim_n first_n cm_feedback vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=12 ad=0.378 as=0.378 pd=2.82 ps=2.82

* The pull-ups keep current in the first stage when the input pair is cut off, so outputs stuck
* at vdd can still be pulled back down.
xpull_p first_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=1 mult=1 ad=2.88 as=1.44 pd=16.72 ps=8.36
xpull_n first_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=1 mult=1 ad=2.88 as=1.44 pd=16.72 ps=8.36

* output stage, 10 uA a side
xdrive_p outp first_p vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=7.2 as=3.6 pd=40.72 ps=20.36
xdrive_n outn first_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=7.2 as=3.6 pd=40.72 ps=20.36
xsource_p outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=20 mult=20 ad=1.44 as=1.512 pd=8.36 ps=8.778
xsource_n outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=20 mult=20 ad=1.44 as=1.512 pd=8.36 ps=8.778

* miller compensation, 0.8 pF and 31 kOhm
* named as Magic extracts a drawn 0.35 um res_high_po
xnull_p first_p zero_p vss sky130_fd_pr__res_high_po_0p35 l=30
xnull_n first_n zero_n vss sky130_fd_pr__res_high_po_0p35 l=30
xmiller_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=30 mult=30
xmiller_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=30 mult=30

* common-mode amplifier, 1 uA
xcm_tail cm_tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 mult=2 ad=2.88 as=1.44 pd=16.72 ps=8.36
* wide pair for gm, since the trims' small current sets the loop's dc gain
xcm_sense cm_feedback sense cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
xcm_reference cm_sink vcm cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
xcm_diode cm_feedback cm_feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.36 as=0.18 pd=2.72 ps=1.36
xcm_sink cm_sink cm_sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.36 as=0.18 pd=2.72 ps=1.36

.ends opamp_core
