bias mirror outputs with the enable high and low

vdd vdd 0 {vdd}
vss vss 0 0

* bench reference current
iref vdd ibias 2u

* enable from a logic buffer, low after 20 us
venable enable_source 0 pwl(0 'vdd' 20u 'vdd' 20.0002u 0)
renable enable_source en 100

xdut ibias en f1 f2 rep cmp hold vdd vss bias

* next stages: a diode-connected pfet to vdd behind each pin
vsense_f1 f1 load_f1 0
vsense_f2 f2 load_f2 0
vsense_rep rep load_rep 0
vsense_cmp cmp load_cmp 0
vsense_hold hold load_hold 0
xload_f1 load_f1 load_f1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_f2 load_f2 load_f2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_rep load_rep load_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp load_cmp load_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_hold load_hold load_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
tran 20n 40u

meas tran i_f1 avg i(vsense_f1) from=15u to=19u
meas tran i_f2 avg i(vsense_f2) from=15u to=19u
meas tran i_rep avg i(vsense_rep) from=15u to=19u
meas tran i_cmp avg i(vsense_cmp) from=15u to=19u
meas tran i_hold avg i(vsense_hold) from=15u to=19u
meas tran i_hold_off avg i(vsense_hold) from=35u to=40u
meas tran i_rep_off avg i(vsense_rep) from=35u to=40u
meas tran i_cmp_off avg i(vsense_cmp) from=35u to=40u
meas tran i_vdd avg i(vdd) from=15u to=19u
meas tran v_pin_min find v(f1) at=19u

let i_f1_ua = -i_f1*1e6
let i_f2_ua = -i_f2*1e6
let i_rep_ua = -i_rep*1e6
let i_cmp_ua = -i_cmp*1e6
let i_hold_ua = -i_hold*1e6
let i_hold_off_ua = -i_hold_off*1e6
let i_rep_off_ua = -i_rep_off*1e6
let i_cmp_off_ua = -i_cmp_off*1e6
* the block draws nothing from vdd itself, so this is the reference and the five loads
let idd_ua = -i_vdd*1e6

echo "i_f1_ua = $&i_f1_ua"
echo "i_f2_ua = $&i_f2_ua"
echo "i_rep_ua = $&i_rep_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "i_rep_off_ua = $&i_rep_off_ua"
echo "i_cmp_off_ua = $&i_cmp_off_ua"
* the hold buffer stays on with the filter
echo "i_hold_off_ua = $&i_hold_off_ua"
echo "idd_ua = $&idd_ua"
echo "pin_v = $&v_pin_min"
.endc
.end
