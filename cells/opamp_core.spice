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

* first stage loads, 7 to 3 mirrors of the common-mode amplifier's diode
xload_p first_p cm_feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=7 mult=7 ad=0.2057 as=0.18 pd=1.554 ps=1.36
xload_n first_n cm_feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=7 mult=7 ad=0.2057 as=0.18 pd=1.554 ps=1.36
* The pull-ups keep current in the first stage when the input pair is cut off, so a common-mode
* amplifier that turns the loads off can still pull outputs stuck at vdd back down.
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

* common-mode amplifier, 3 uA, low gm to hold its loop near 3 MHz
xcm_tail cm_tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=6 mult=6 ad=1.92 as=1.92 pd=11.15 ps=11.15
xcm_sense cm_feedback sense cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.88 as=2.88 pd=16.72 ps=16.72
xcm_reference cm_sink vcm cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.88 as=2.88 pd=16.72 ps=16.72
xcm_diode cm_feedback cm_feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=3 mult=3 ad=0.24 as=0.18 pd=1.813 ps=1.36
xcm_sink cm_sink cm_sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=3 mult=3 ad=0.24 as=0.18 pd=1.813 ps=1.36

.ends opamp_core
