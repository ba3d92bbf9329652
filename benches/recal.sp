recal: a second calibration from cal_en low, after the shortest reset allowed (20 us)
.param release=30u recal=62u reset_width=20u
.include benches/whole_circuit.inc
.include benches/one_shot.inc
vinput vd 0 0

.control
save v(vdd_level) v(rst_n) v(done) v(f4) v(f3) v(f2) v(f1) v(f0)
tran 20n 112u 0 100n
let rst_frac = v(rst_n) / v(vdd_level)
let done_frac = v(done) / v(vdd_level)

let bits = (v(f4) * 16 + v(f3) * 8 + v(f2) * 4 + v(f1) * 2 + v(f0)) / v(vdd_level)
meas tran t_done_first when done_frac = 0.5 rise=1
meas tran t_release_second when rst_frac = 0.5 rise=2
meas tran t_done_second when done_frac = 0.5 rise=2
meas tran code_first_v find bits at=61u
meas tran code_second_v find bits at=111u
let code_first = floor(code_first_v + 0.5)
let code_second = floor(code_second_v + 0.5)
let code_change = abs(code_second - code_first)
let freeze_second_us = (t_done_second - t_release_second) * 1e6
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "code_change = $&code_change"
echo "freeze_second_us = $&freeze_second_us"
.endc
.end
