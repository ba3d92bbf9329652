replica integrator crossings against code
.include cells/replica.spice
.include cells/opamp.spice

vdd vdd 0 {vdd}

* references: vcm from a decoupled divider, ramp and threshold taps through 10 kohm
vref vref 0 1.2
rdivider_top vref vcm 4meg
rdivider_bottom vcm 0 4meg
cdecouple vcm 0 5p
vrinp tap_rinp 0 0.96
vrinn tap_rinn 0 0.24
vthp tap_thp 0 0.78
vthn tap_thn 0 0.42

* reset: 0.5 us, a 4 us ramp, 0.5 us, then a long ramp that every code crosses
vreset reset_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5003u 0 4.5u 0 4.5003u {vdd} 5u {vdd} 5.0003u 0)
rreset reset_source rst 500

* code levels
vhigh high 0 {vdd}
vlow low 0 0

* code 13
ibias13 ib13 0 2u
rrinp13 tap_rinp rinp13 10k
rrinn13 tap_rinn rinn13 10k
rthp13 tap_thp thp13 10k
rthn13 tap_thn thn13 10k
rcode13_4 low d13_4 1k
rcode13_3 high d13_3 1k
rcode13_2 high d13_2 1k
rcode13_1 low d13_1 1k
rcode13_0 high d13_0 1k
xrep13 rinp13 rinn13 thp13 thn13 outp13 outn13 vcm ib13 rst d13_4 d13_3 d13_2 d13_1 d13_0 vdd 0 replica
ccomparator13p outp13 0 50f
ccomparator13n outn13 0 50f

* code 0
ibias0 ib0 0 2u
rrinp0 tap_rinp rinp0 10k
rrinn0 tap_rinn rinn0 10k
rthp0 tap_thp thp0 10k
rthn0 tap_thn thn0 10k
rcode0 low d0_all 1k
xrep0 rinp0 rinn0 thp0 thn0 outp0 outn0 vcm ib0 rst d0_all d0_all d0_all d0_all d0_all vdd 0 replica
ccomparator0p outp0 0 50f
ccomparator0n outn0 0 50f

* code 31
ibias31 ib31 0 2u
rrinp31 tap_rinp rinp31 10k
rrinn31 tap_rinn rinn31 10k
rthp31 tap_thp thp31 10k
rthn31 tap_thn thn31 10k
rcode31 high d31_all 1k
xrep31 rinp31 rinn31 thp31 thn31 outp31 outn31 vcm ib31 rst d31_all d31_all d31_all d31_all d31_all vdd 0 replica
ccomparator31p outp31 0 50f
ccomparator31n outn31 0 50f

.control
save vdd rst outp13 outn13 outp0 outn0 outp31 outn31 rinp13 rinn13 rinp0 rinn0 rinp31 rinn31
tran 2n 17u
let half = v(vdd)[0]/2
meas tran ramp_start when v(rst)=half fall=2
let early = ramp_start + 0.5u
let late = ramp_start + 1.5u
let after = ramp_start + 50n

foreach code 13 0 31
  let difference = v(outp$code) - v(outn$code)
  let drive = v(rinp$code) - v(rinn$code)
  meas tran cross$code when difference=0 rise=1 from=$&after
  meas tran early$code find difference at=$&early
  meas tran late$code find difference at=$&late
  meas tran drive$code find drive at=$&early
  let slope$code = (late$code - early$code)/1u
  let tau$code = drive$code/slope$code
  let start$code = early$code - slope$code*0.5u
  let crossing$code = (cross$code - ramp_start)*1e6
end

echo "t_cross_us_d13 = $&crossing13"
echo "t_cross_us_d0 = $&crossing0"
echo "t_cross_us_d31 = $&crossing31"
let v_start = start13*1e3
echo "v_start_mv = $&v_start"
let tau_us = tau13*1e6
echo "tau_us_d13 = $&tau_us"
let tau_ratio = tau31/tau0
echo "tau_ratio = $&tau_ratio"
.endc
.end
