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
