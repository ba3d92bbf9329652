cal: whole circuit calibrates itself, then filters a step
.param release=30u recal=1 reset_width=20u step=90u
.include benches/whole_circuit.inc
.include benches/one_shot.inc

* differential step of 40 mV at 90 us
vstep vd 0 pwl 0 0 {step} 0 {step+20n} 0.04

.control
save v(vdd_level) v(inp) v(inn) v(outp) v(outn) v(rst_n) v(done) v(f4) v(f3) v(f2) v(f1) v(f0) i(vsup) i(vref_src) v(vcm)
save v(cmp_clk) v(rep_rst) v(cmp_q) v(xdut.rep_outp) v(xdut.rep_outn) v(r4) v(r3) v(r2) v(r1) v(r0)
tran 20n 140u 0 100n
let rst_frac = v(rst_n) / v(vdd_level)
let done_frac = v(done) / v(vdd_level)

meas tran t_release when rst_frac = 0.5 rise=1
meas tran t_done when done_frac = 0.5 rise=1
let freeze_us = (t_done - t_release) * 1e6
echo "freeze_us = $&freeze_us"

meas tran i_supply avg i(vsup) from=60u to=85u
meas tran i_ref avg i(vref_src) from=60u to=85u
let idd_ua = (-i_supply - i_ref + 2e-6) * 1e6
echo "idd_ua = $&idd_ua"

let bits = (v(f4) * 16 + v(f3) * 8 + v(f2) * 4 + v(f1) * 2 + v(f0)) / v(vdd_level)
meas tran code_v find bits at=88u
let code = floor(code_v + 0.5)
echo "code = $&code"
meas tran vcm_v find v(vcm) at=88u

let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata cal_step.txt vin vout

* calibration waveforms for the datasheet, on a 50 ns grid from 28 to 60 us
set tran_plot = $curplot
setplot new
let time = 28u + 50n * vector(641)
settype time time
setscale time
let rst_n = interpolate({$tran_plot}.v(rst_n))
let cmp_clk = interpolate({$tran_plot}.v(cmp_clk))
let rep_rst = interpolate({$tran_plot}.v(rep_rst))
let cmp_q = interpolate({$tran_plot}.v(cmp_q))
let done = interpolate({$tran_plot}.v(done))
let r4 = interpolate({$tran_plot}.v(r4))
let r3 = interpolate({$tran_plot}.v(r3))
let r2 = interpolate({$tran_plot}.v(r2))
let r1 = interpolate({$tran_plot}.v(r1))
let r0 = interpolate({$tran_plot}.v(r0))
let rep_outp = interpolate({$tran_plot}.v(xdut.rep_outp))
let rep_outn = interpolate({$tran_plot}.v(xdut.rep_outn))
set wr_vecnames
set numdgt=4
wrdata cal_wave.txt rst_n cmp_clk rep_rst cmp_q done r4 r3 r2 r1 r0 rep_outp rep_outn
.endc
.end
