op-amp differential loop in place
.include cells/opamp.spice
vsupply vdd 0 {vdd}
vsupply_buffer vdd_buffer 0 {vdd}
vsupply_off vdd_off 0 {vdd}
vground vss 0 0

* bias and references
ibias ib 0 2u
ibias_buffer ib_buffer 0 2u
vreference vref 0 1.2
rdivider_top vref vcm 4meg
rdivider_bottom vcm 0 4meg
cdecouple vcm 0 5p
vsource source 0 0.6 ac 1
vsource_neg source_neg 0 0.6 ac 1 180
vnext vcm_next 0 0.6

* inverting stage of gain 1 with a next stage of 216 kOhm
xamp inp inn outp outn vcm ib vdd vss opamp
xinput_p1 source input_p1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p2 input_p1 input_p2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p3 input_p2 input_p3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p4 input_p3 inn vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n1 source_neg input_n1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n2 input_n1 input_n2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n3 input_n2 input_n3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n4 input_n3 inp vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p1 netp feedback_p1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p2 feedback_p1 feedback_p2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p3 feedback_p2 feedback_p3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p4 feedback_p3 inn vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n1 netn feedback_n1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n2 feedback_n1 feedback_n2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n3 feedback_n2 feedback_n3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n4 feedback_n3 inp vss sky130_fd_pr__res_high_po w=0.35 l=54
xintegrate_p netp inn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xintegrate_n netn inp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xload_p netp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xload_n netn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xnext_p1 netp next_p1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p2 next_p1 next_p2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p3 next_p2 next_p3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p4 next_p3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n1 netn next_n1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n2 next_n1 next_n2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n3 next_n2 next_n3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n4 next_n3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
* estimate
cwire_inp inp vss 20f
cwire_inn inn vss 20f
cwire_outp outp vss 30f
cwire_outn outn vss 30f

* tian probes, driven in antiphase
vprobe_p outp netp dc 0 ac 0
vprobe_n outn netn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* unity-gain buffer of the replica reset, 3 pF behind 2 kOhm
xbuffer bufp bufn bout_p bout_n vcm ib_buffer vdd_buffer vss opamp
vbuffer_p bout_p bnet_p dc 0 ac 0
vbuffer_n bout_n bnet_n dc 0 ac 0
ibuffer_p 0 bout_p dc 0 ac 0
ibuffer_n 0 bout_n dc 0 ac 0
rfeed_p bnet_p bufn 1
rfeed_n bnet_n bufp 1
rswitch_p bnet_p bcap_p 2k
rswitch_n bnet_n bcap_n 2k
xreplica_p bcap_p vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=113 mult=113
xreplica_n bcap_n vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=113 mult=113
* estimate
cwire_bout_p bout_p vss 30f
cwire_bout_n bout_n vss 30f

* replica op-amp after calibration, bias cut
xoff offp offn offp offn vcm ib_off vdd_off vss opamp
xoff_cap_p offp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=113 mult=113
xoff_cap_n offn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=113 mult=113

.control
set num_threads=1
op
let idd_off_na = -i(vsupply_off)*1e9
echo "idd_off_na = $&idd_off_na"

* in-place open-loop gain, read from the closed loop
ac dec 20 10 1e9
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
meas ac gain_low find vdb(gain) at=10
meas ac gain_200k find vm(gain) at=200e3
let a0_db = gain_low
let gbw_mhz = gain_200k*0.2
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"

* tian runs, voltage then current injection
alter vsource acmag=0
alter vsource_neg acmag=0
alter vprobe_p acmag=1
alter vprobe_n acmag=1
alter @vprobe_n[acphase]=180
alter vbuffer_p acmag=1
alter vbuffer_n acmag=1
alter @vbuffer_n[acphase]=180
ac dec 20 10 1e9
let vx_stage = v(outp)
let ip_stage = i(vprobe_p)
let vx_buffer = v(bout_p)
let ip_buffer = i(vbuffer_p)
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter vbuffer_p acmag=0
alter vbuffer_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
alter @iprobe_n[acphase]=180
alter ibuffer_p acmag=1
alter ibuffer_n acmag=1
alter @ibuffer_n[acphase]=180
ac dec 20 10 1e9
let loop = -1/(1-1/(2*(ac2.ip_stage*v(outp) - ac2.vx_stage*i(vprobe_p)) + ac2.vx_stage + i(vprobe_p)))
let loopb = -1/(1-1/(2*(ac2.ip_buffer*v(bout_p) - ac2.vx_buffer*i(vbuffer_p)) + ac2.vx_buffer + i(vbuffer_p)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let loopb_db = db(loopb)
let loopb_ph = 180/pi*cph(loopb)
meas ac loop_20k find loop_db at=20e3
meas ac cross_stage when loop_db=0
meas ac phase_stage find loop_ph when loop_db=0
meas ac margin_stage find loop_db when loop_ph=-180
meas ac cross_buffer when loopb_db=0
meas ac phase_buffer find loopb_ph when loopb_db=0
meas ac margin_buffer find loopb_db when loopb_ph=-180
let loop_20k_db = loop_20k
let crossover_mhz = cross_stage/1e6
let crossover_buffer_mhz = cross_buffer/1e6
let pm_dm_stage_deg = 180+phase_stage
let pm_dm_buffer_deg = 180+phase_buffer
let pm_dm_deg = min(pm_dm_stage_deg, pm_dm_buffer_deg)
let gain_margin_db = -max(margin_stage, margin_buffer)
echo "loop_20k_db = $&loop_20k_db"
echo "crossover_mhz = $&crossover_mhz"
echo "crossover_buffer_mhz = $&crossover_buffer_mhz"
echo "pm_dm_stage_deg = $&pm_dm_stage_deg"
echo "pm_dm_buffer_deg = $&pm_dm_buffer_deg"
echo "pm_dm_deg = $&pm_dm_deg"
echo "gain_margin_db = $&gain_margin_db"

* idle current of the stage op-amp, ib branch included
tran 10n 20u
meas tran supply_mean avg i(vsupply) from=15u to=20u
let idd_ua = -supply_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
