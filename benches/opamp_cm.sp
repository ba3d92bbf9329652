op-amp common-mode loop and start-up
.include cells/opamp.spice
vsupply vdd 0 dc {vdd} pwl 0 0 1u 0 11u {vdd}
vground vss 0 0

* bias mirror standing in for the bias tree
ireference vdd bias_ref 2u
xref bias_ref bias_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_stage ib bias_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_buffer ib_buffer bias_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_high ib_high bias_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_low ib_low bias_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-impedance vcm divider with its decoupling
vreference vref 0 1.2
rdivider_top vref vcm_divider 4meg
rdivider_bottom vcm_divider 0 4meg
cdecouple vcm_divider 0 5p
vinject vcm_divider vcm dc 0 ac 0
vsource source 0 0.6
vnext vcm_next 0 0.6

* inverting stage of gain 1 with a next stage of 216 kOhm
xamp inp inn outp outn vcm ib vdd vss opamp
xinput_p_1 source input_p_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_2 input_p_1 input_p_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_3 input_p_2 input_p_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_4 input_p_3 inn vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_1 source input_n_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_2 input_n_1 input_n_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_3 input_n_2 input_n_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_4 input_n_3 inp vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_1 outp feedback_p_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_2 feedback_p_1 feedback_p_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_3 feedback_p_2 feedback_p_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_4 feedback_p_3 inn vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_1 outn feedback_n_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_2 feedback_n_1 feedback_n_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_3 feedback_n_2 feedback_n_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_4 feedback_n_3 inp vss sky130_fd_pr__res_high_po w=0.35 l=54
xintegrate_p outp inn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xintegrate_n outn inp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xnext_p_1 outp next_p_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_2 next_p_1 next_p_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_3 next_p_2 next_p_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_4 next_p_3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_1 outn next_n_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_2 next_n_1 next_n_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_3 next_n_2 next_n_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_4 next_n_3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
* estimate
cwire_inp inp vss 20f
cwire_inn inn vss 20f
cwire_outp outp vss 30f
cwire_outn outn vss 30f

* unity-gain buffer of the replica reset, 3 pF behind 2 kOhm
xbuffer bout_n bout_p bout_p bout_n vcm ib_buffer vdd vss opamp
rswitch_p bout_p bcap_p 2k
rswitch_n bout_n bcap_n 2k
xreplica_p bcap_p vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=113 mult=113
xreplica_n bcap_n vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=113 mult=113
* estimate
cwire_bout_p bout_p vss 30f
cwire_bout_n bout_n vss 30f

* start-up copies, outputs held at a rail until the supply reaches 90%
xamp_high inp_high inn_high outp_high outn_high vcm ib_high vdd vss opamp
xinput_p_high_1 source input_p_high_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_high_2 input_p_high_1 input_p_high_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_high_3 input_p_high_2 input_p_high_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_high_4 input_p_high_3 inn_high vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_high_1 source input_n_high_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_high_2 input_n_high_1 input_n_high_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_high_3 input_n_high_2 input_n_high_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_high_4 input_n_high_3 inp_high vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_high_1 outp_high feedback_p_high_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_high_2 feedback_p_high_1 feedback_p_high_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_high_3 feedback_p_high_2 feedback_p_high_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_high_4 feedback_p_high_3 inn_high vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_high_1 outn_high feedback_n_high_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_high_2 feedback_n_high_1 feedback_n_high_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_high_3 feedback_n_high_2 feedback_n_high_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_high_4 feedback_n_high_3 inp_high vss sky130_fd_pr__res_high_po w=0.35 l=54
xintegrate_p_high outp_high inn_high sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xintegrate_n_high outn_high inp_high sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xload_p_high outp_high vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xload_n_high outn_high vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xnext_p_high_1 outp_high next_p_high_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_high_2 next_p_high_1 next_p_high_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_high_3 next_p_high_2 next_p_high_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_high_4 next_p_high_3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_high_1 outn_high next_n_high_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_high_2 next_n_high_1 next_n_high_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_high_3 next_n_high_2 next_n_high_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_high_4 next_n_high_3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
* estimate
cwire_inp_high inp_high vss 20f
cwire_inn_high inn_high vss 20f
cwire_outp_high outp_high vss 30f
cwire_outn_high outn_high vss 30f
xamp_low inp_low inn_low outp_low outn_low vcm ib_low vdd vss opamp
xinput_p_low_1 source input_p_low_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_low_2 input_p_low_1 input_p_low_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_low_3 input_p_low_2 input_p_low_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_p_low_4 input_p_low_3 inn_low vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_low_1 source input_n_low_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_low_2 input_n_low_1 input_n_low_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_low_3 input_n_low_2 input_n_low_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xinput_n_low_4 input_n_low_3 inp_low vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_low_1 outp_low feedback_p_low_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_low_2 feedback_p_low_1 feedback_p_low_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_low_3 feedback_p_low_2 feedback_p_low_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_p_low_4 feedback_p_low_3 inn_low vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_low_1 outn_low feedback_n_low_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_low_2 feedback_n_low_1 feedback_n_low_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_low_3 feedback_n_low_2 feedback_n_low_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xfeedback_n_low_4 feedback_n_low_3 inp_low vss sky130_fd_pr__res_high_po w=0.35 l=54
xintegrate_p_low outp_low inn_low sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xintegrate_n_low outn_low inp_low sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xload_p_low outp_low vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xload_n_low outn_low vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xnext_p_low_1 outp_low next_p_low_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_low_2 next_p_low_1 next_p_low_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_low_3 next_p_low_2 next_p_low_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_p_low_4 next_p_low_3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_low_1 outn_low next_n_low_1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_low_2 next_n_low_1 next_n_low_2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_low_3 next_n_low_2 next_n_low_3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xnext_n_low_4 next_n_low_3 vcm_next vss sky130_fd_pr__res_high_po w=0.35 l=54
* estimate
cwire_inp_low inp_low vss 20f
cwire_inn_low inn_low vss 20f
cwire_outp_low outp_low vss 30f
cwire_outn_low outn_low vss 30f
vhold hold 0 pwl 0 1 10u 1 10.01u 0
shold_high_p outp_high vdd hold 0 hold_switch
shold_high_n outn_high vdd hold 0 hold_switch
shold_low_p outp_low vss hold 0 hold_switch
shold_low_n outn_low vss hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1

* The common-mode loop closes inside the cell, so no probe can break it from here. The pair of the
* common-mode amplifier weighs its two gates equally and oppositely, so the closed-loop ratio of
* sense to vcm is T/(1+T). Against a probe placed inside a copy of the cell this reads up to 2
* degrees high, from the pair's gate-source capacitance.
op
alter vinject acmag=1
ac dec 20 10 1e9
let ratio_stage = v(xamp.sense)/v(vcm)
let ratio_buffer = v(xbuffer.sense)/v(vcm)
let loop = ratio_stage/(1-ratio_stage)
let loopb = ratio_buffer/(1-ratio_buffer)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let loopb_db = db(loopb)
let loopb_ph = 180/pi*cph(loopb)
meas ac cross_stage when loop_db=0
meas ac phase_stage find loop_ph when loop_db=0
meas ac cross_buffer when loopb_db=0
meas ac phase_buffer find loopb_ph when loopb_db=0
let cm_crossover_mhz = cross_stage/1e6
let cm_crossover_buffer_mhz = cross_buffer/1e6
let pm_cm_stage_deg = 180+phase_stage
let pm_cm_buffer_deg = 180+phase_buffer
let pm_cm_deg = min(pm_cm_stage_deg, pm_cm_buffer_deg)
echo "cm_crossover_mhz = $&cm_crossover_mhz"
echo "cm_crossover_buffer_mhz = $&cm_crossover_buffer_mhz"
echo "pm_cm_stage_deg = $&pm_cm_stage_deg"
echo "pm_cm_buffer_deg = $&pm_cm_buffer_deg"
echo "pm_cm_deg = $&pm_cm_deg"

* start-up from the supply ramp, released at 10 us
alter vinject acmag=0
tran 5n 40u
let error_high = abs((v(outp_high)+v(outn_high))/2 - v(vcm))
let error_low = abs((v(outp_low)+v(outn_low))/2 - v(vcm))
meas tran settled_high when error_high=0.01 cross=last
meas tran settled_low when error_low=0.01 cross=last
meas tran end_high find error_high at=40u
meas tran end_low find error_low at=40u
let settle_high_us = (settled_high-10u)*1e6
let settle_low_us = (settled_low-10u)*1e6
* an output that ends outside the band has not settled at all
if end_high > 0.01
  let settle_high_us = 1000
end
if end_low > 0.01
  let settle_low_us = 1000
end
let settle_us = max(settle_high_us, settle_low_us)
let cm_error_end_mv = max(end_high, end_low)*1e3
echo "settle_high_us = $&settle_high_us"
echo "settle_low_us = $&settle_low_us"
echo "settle_us = $&settle_us"
echo "cm_error_end_mv = $&cm_error_end_mv"
.endc
.end
