comparator decision, hold, supply and kickback

vdd vdd 0 {vdd}
vss vss 0 0

* inputs at 0.6 V, -1, +1, -1, +0.1, -0.1 mV differential on the edges at 1 to 5 us
vinp inp_source 0 pwl(0 0.5995 1.6u 0.5995 1.61u 0.6005 2.6u 0.6005 2.61u 0.5995 3.6u 0.5995 3.61u 0.60005 4.6u 0.60005 4.61u 0.59995)
vinn inn_source 0 pwl(0 0.6005 1.6u 0.6005 1.61u 0.5995 2.6u 0.5995 2.61u 0.6005 3.6u 0.6005 3.61u 0.59995 4.6u 0.59995 4.61u 0.60005)
rinp inp_source inp 1k
rinn inn_source inn 1k

* clock, five rising edges then held low
vclock clock_source 0 pwl(0 0 1u 0 1.0002u 'vdd' 1.5u 'vdd' 1.5002u 0
+ 2u 0 2.0002u 'vdd' 2.5u 'vdd' 2.5002u 0 3u 0 3.0002u 'vdd' 3.5u 'vdd' 3.5002u 0
+ 4u 0 4.0002u 'vdd' 4.5u 'vdd' 4.5002u 0 5u 0 5.0002u 'vdd' 5.5u 'vdd' 5.5002u 0)
rclock clock_source clk 100

* bias tree output, cut after the last decision
iib ib 0 pwl(0 2u 6.2u 2u 6.21u 0)

xdut inp inn clk ib q vdd vss comparator

* flop input of the logic
cload_flop q 0 5f

* trip point: a second comparator, on its own supply, whose input difference an integrator moves
* against every decision by a step that halves each 1 us clock period (4 mV first, 10 decisions,
* last step 8 uV), through the same 1 kOhm sources, so that its kickback is in the figure
vtrip_supply vdd_trip 0 {vdd}
vtrip_clock trip_clock_source 0 pulse(0 {vdd} 1u 0.2n 0.2n 0.5u 1u)
rtrip_clock trip_clock_source trip_clk 100
itrip trip_ib 0 pwl(0 2u 11.2u 2u 11.21u 0)
btrip_rate trip_rate 0 v = u(time-1u)*exp(-(time-1u)/1.4427u)
ctrip trial 0 1n
* holds the trial at zero in the operating point
rtrip trial 0 1g
btrip 0 trial i = -5.545e-6*v(trip_rate)*(2*v(trip_q)/v(vdd_trip)-1)
btrip_inp trip_inp_source 0 v = 0.6 + v(trial)/2
btrip_inn trip_inn_source 0 v = 0.6 - v(trial)/2
rtrip_inp trip_inp_source trip_inp 1k
rtrip_inn trip_inn_source trip_inn 1k
xtrip trip_inp trip_inn trip_clk trip_ib trip_q vdd_trip vss comparator
ctrip_flop trip_q 0 5f

.control
* steps of 1 ns at most: 3.5 s a corner with the trip search, decision times within 0.5 ns of 0.2 ns steps
tran 0.2n 20u 0 1n

* decision time, clk at half supply to q at half supply; a decision that goes the offset's way
* finds no edge and keeps 1 s, which reads as 1e9 ns
let t_rise = 1
let t_fall = 1
let t_rise_small = 1
let t_fall_small = 1
let clock_level = v(clk)/v(vdd)
let q_level = v(q)/v(vdd)
meas tran t_rise trig clock_level val=0.5 rise=2 targ q_level val=0.5 rise=1 td=1.9u
meas tran t_fall trig clock_level val=0.5 rise=3 targ q_level val=0.5 fall=1 td=2.9u
meas tran t_rise_small trig clock_level val=0.5 rise=4 targ q_level val=0.5 rise=1 td=3.9u
meas tran t_fall_small trig clock_level val=0.5 rise=5 targ q_level val=0.5 fall=1 td=4.9u
* decisions read in the following low phase
meas tran q_at_pos find q_level at=2.75u
meas tran q_at_neg find q_level at=3.75u
meas tran q_at_pos_small find q_level at=4.75u
meas tran q_at_neg_small find q_level at=5.75u
* supply, one clock period and then with ib cut and the clock held
meas tran idd_avg avg i(vdd) from=2u to=3u
meas tran idd_off_avg avg i(vdd) from=18u to=20u
* input disturbance through the 1 kOhm sources over two full cycles
let kick_dm = abs(v(inp)-v(inn)-v(inp_source)+v(inn_source))
let kick_cm = abs(v(inp)+v(inn)-v(inp_source)-v(inn_source))/2
meas tran kick_dm_max max kick_dm from=1.9u to=3.9u
meas tran kick_cm_max max kick_cm from=1.9u to=3.9u
* trial difference just before the eleventh edge, after ten decisions
meas tran trip_v find v(trial) at=10.99u

let t_dec_ns = max(t_rise, t_fall)*1e9
let t_dec_100uv_ns = max(t_rise_small, t_fall_small)*1e9
let q_pos = q_at_pos gt 0.5
let q_neg = q_at_neg gt 0.5
let q_pos_100uv = q_at_pos_small gt 0.5
let q_neg_100uv = q_at_neg_small gt 0.5
let idd_ua = -idd_avg*1e6
let idd_off_ua = -idd_off_avg*1e6
let kickback_mv = kick_dm_max*1e3
let kickback_cm_mv = kick_cm_max*1e3
let trip_mv = trip_v*1e3
* pelgrom estimate of the lvt pair alone (10.9 mV um a device, four fingers of w=25 l=4 as in the cell)
let sigma_vos_mv_est = 10.9*sqrt(2)/sqrt(100*4)

echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_100uv_ns = $&t_dec_100uv_ns"
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
echo "q_pos_100uv = $&q_pos_100uv"
echo "q_neg_100uv = $&q_neg_100uv"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "trip_mv = $&trip_mv"
echo "sigma_vos_mv_est = $&sigma_vos_mv_est"
.endc
.end
