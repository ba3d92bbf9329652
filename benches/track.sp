track: tracking at the shortest period under a 20 kHz tone, through the first background search
.param release=30u recal=1 reset_width=20u
.include benches/whole_circuit.inc

* tracking on, period 2^6 cycles, hold low
vtrack track 0 {vdd}
vmanual manual 0 0
vhold_rx hold 0 0
vperiod1 period1 0 0
vperiod0 period0 0 0
vword4 word4 0 0
vword3 word3 0 0
vword2 word2 0 0
vword1 word1 0 0
vword0 word0 0 0

* 0.3 V peak differential out at the gain of 3.98 that bench thd finds at 20 kHz at every corner
vtone vd 0 sin(0 75.4m 20k)

.control
save v(vdd_level) v(outp) v(outn) v(done) v(cal_en) v(rep_rst) v(cmp_clk) i(vsup) i(vref_src)
save v(f4) v(f3) v(f2) v(f1) v(f0) v(r4) v(r3) v(r2) v(r1) v(r0) v(xdut.rep_outp) v(xdut.rep_outn)
tran 20n 150u 0 100n
let level = v(vdd_level)
let vout = v(outp) - v(outn)
let fcode = (v(f4) * 16 + v(f3) * 8 + v(f2) * 4 + v(f1) * 2 + v(f0)) / level
let rcode = (v(r4) * 16 + v(r3) * 8 + v(r2) * 4 + v(r1) * 2 + v(r0)) / level
let done = v(done) / level
let cal_en = v(cal_en) / level
let rep_rst = v(rep_rst) / level
let strobe = v(cmp_clk) / level
let ramp = v(xdut.rep_outp) - v(xdut.rep_outn)
* the bias current's 2 uA is an input of the IP
let idd = -i(vsup) - i(vref_src) + 2u
set wr_singlescale
set wr_vecnames
wrdata track.txt vout fcode rcode done cal_en rep_rst strobe ramp idd
.endc
.end
