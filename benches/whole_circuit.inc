* KLU, ngspice's sparse solver for larger circuits: on the drawn banks' extraction a whole-circuit
* transient took a third less CPU time with it, its figures unchanged within 0.02 %
.option klu
.include cells/sundew.spice
.include cells/filter.spice
.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/replica.spice
.include cells/opamp.spice
.include cells/drivers.spice

* supply, reference and bias current ramp up together
vsup vsup 0 pwl 0 0 10u {vdd}
rsup vsup vdd 0.5
vref_src vref_src 0 pwl 0 0 10u 1.2
rref vref_src vref 100
iib 0 ibias pwl 0 0 10u 2u
rib ibias 0 100meg

* supply level for the measurements, unloaded
vlevel vdd_level 0 {vdd}

* clock and reset
vclk clk_src 0 pulse 0 {vdd} 0 5n 5n 495n 1u
rclk clk_src clk 1k
cclk clk 0 10f
vrst rst_src 0 pwl 0 0 {release} 0 {release+5n} {vdd} {recal} {vdd} {recal+5n} 0 {recal+reset_width} 0 {recal+reset_width+5n} {vdd}
rrst rst_src rst_n 1k
crst rst_n 0 10f

* differential input around vcm through 1 kOhm a side, from the deck's source on vd
binp inp_src 0 v = v(vcm) + v(vd)/2
binn inn_src 0 v = v(vcm) - v(vd)/2
rinp inp_src inp 1k
rinn inn_src inn 1k

* logic, by d_cosim; the deck drives the mode pins (benches/one_shot.inc for one-shot calibration)
abridge_in [clk rst_n cmp_q track manual hold period1 period0 word4 word3 word2 word1 word0]
+ [clk_d rst_n_d cmp_q_d track_d manual_d hold_d period1_d period0_d word4_d word3_d word2_d word1_d word0_d]
+ to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [clk_d rst_n_d cmp_q_d track_d manual_d hold_d period1_d period0_d word4_d word3_d word2_d word1_d word0_d]
+ [f4_d f3_d f2_d f1_d f0_d r4_d r3_d r2_d r1_d r0_d rep_rst_d cmp_clk_d cal_en_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sundew_cal"]
abridge_out [f4_d f3_d f2_d f1_d f0_d r4_d r3_d r2_d r1_d r0_d rep_rst_d cmp_clk_d cal_en_d done_d]
+ [f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 rep_rst cmp_clk cal_en done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

xdut inp inn outp outn vcm ibias vref cal_en rep_rst cmp_clk cmp_q f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 vdd 0 sundew
cloadp outp 0 2p
cloadn outn 0 2p

