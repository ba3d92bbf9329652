* model blocks wired as cells/filter.spice, biquad1.spice, biquad2.spice and replica.spice wire
* the transistors; a deck sets the fitted parameters and the spreads rscale and cscale

.model filter_opamp sundew_opamp a0={a0} gbw={gbw} cin={cin}
.model replica_opamp sundew_opamp a0={a0} gbw={gbw} cin={cin} vos={vos_rep}

* r1, r2, r3 in unit segments: a segment of l = 58.4, 45.5, 44.05 or 61.2 um is 1.0800, 0.8454, 0.8190
* or 1.1310 of the 54 um unit at tt (its head resistance does not scale with length)
* biquad1: r1 6 and r2 24 segments of 58.4 um, r3 2 of 45.5 um
.model biquad1_net sundew_biquad n1=6.4803 n2=25.9211 n3=1.6907 k1=7 k2=2 vdd={vdd}
+ rseg={rseg*rscale} cseg={cseg*cscale} cunit={cunit*cscale}
+ c1_fixed={c7_fixed*cscale} c1_top={c7_top*cscale} c1_top_cell={c7_top_cell*cscale}
+ c1_sw={c7_sw*cscale} c1_sw_cell={c7_sw_cell*cscale}
+ c2_fixed={c2_fixed*cscale} c2_top={c2_top*cscale} c2_top_cell={c2_top_cell*cscale}
+ c2_sw={c2_sw*cscale} c2_sw_cell={c2_sw_cell*cscale}
+ cwire_x={20f*cscale} cwire_vg={15f*cscale} cwire_out={25f*cscale}

* biquad2: r1 and r2 6 segments of 44.05 um, r3 4 of 61.2 um
.model biquad2_net sundew_biquad n1=4.9139 n2=4.9139 n3=4.5239 k1=14 k2=2 vdd={vdd}
+ rseg={rseg*rscale} cseg={cseg*cscale} cunit={cunit*cscale}
+ c1_fixed={c14_fixed*cscale} c1_top={c14_top*cscale} c1_top_cell={c14_top_cell*cscale}
+ c1_sw={c14_sw*cscale} c1_sw_cell={c14_sw_cell*cscale}
+ c2_fixed={c2_fixed*cscale} c2_top={c2_top*cscale} c2_top_cell={c2_top_cell*cscale}
+ c2_sw={c2_sw*cscale} c2_sw_cell={c2_sw_cell*cscale}
+ cwire_x={20f*cscale} cwire_vg={15f*cscale} cwire_out={25f*cscale}

* the replica's capacitance follows its own time constant against its resistors in unit segments:
* 92 of 54 um and one of 74 um, which is 1.3636 units by resistance (75 against 55 um of body and
* heads), 93.3636 in all
.model replica_net sundew_replica nseg=93.3636 rseg={rseg*rscale} vdd={vdd}
+ cunit={crep_cell*cscale} c_fixed={crep_fixed*cscale}

.model comparator_model sundew_comparator vos={vos_cmp} vdd={vdd}

.subckt model_filter inp inn outp outn vcm d4 d3 d2 d1 d0
nop1 vp1 vm1 midp midn vcm filter_opamp
nnet1 inp inn midp midn vp1 vm1 d4 d3 d2 d1 d0 biquad1_net
nop2 vp2 vm2 outp outn vcm filter_opamp
nnet2 midp midn outp outn vp2 vm2 d4 d3 d2 d1 d0 biquad2_net
.ends model_filter

.subckt model_replica rinp rinn thp thn outp outn vcm rst d4 d3 d2 d1 d0
nop vp vm outp outn vcm replica_opamp
nnet rinp rinn thp thn outp outn vp vm rst d4 d3 d2 d1 d0 replica_net
.ends model_replica

* the tuning loop: the search by d_cosim, from ./sundew_cal beside the deck, on the replica's code
* bus; the filter's code comes out on f4..f0
.subckt model_tuning clk rst_n track manual hold period1 period0 word4 word3 word2 word1 word0
+ rinp rinn thp thn vcm f4 f3 f2 f1 f0 done
abridge_in [clk rst_n cmp_q track manual hold period1 period0 word4 word3 word2 word1 word0]
+ [clk_d rst_n_d cmp_q_d track_d manual_d hold_d period1_d period0_d word4_d word3_d word2_d word1_d word0_d]
+ to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [clk_d rst_n_d cmp_q_d track_d manual_d hold_d period1_d period0_d word4_d word3_d word2_d word1_d word0_d]
+ [f4_d f3_d f2_d f1_d f0_d r4_d r3_d r2_d r1_d r0_d rep_rst_d cmp_clk_d cal_en_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["./sundew_cal"]
abridge_out [f4_d f3_d f2_d f1_d f0_d r4_d r3_d r2_d r1_d r0_d rep_rst_d cmp_clk_d cal_en_d done_d]
+ [f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 rep_rst cmp_clk cal_en done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
xrep rinp rinn thp thn rep_outp rep_outn vcm rep_rst r4 r3 r2 r1 r0 model_replica
ncmp rep_outp rep_outn cmp_clk cmp_q comparator_model
.ends model_tuning
