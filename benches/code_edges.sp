code_edges: both switches of a branch at a code step, through the drivers into every bank's gates
* KLU, ngspice's sparse solver for larger circuits: on the drawn banks' extraction a whole-circuit
* transient took a third less CPU time with it, its figures unchanged within 0.02 %
.option klu

.include cells/drivers.spice

vsup vdd 0 {vdd}
* the banks' channels sit at vcm: top plates, switch nodes and the hold node at 0.6 V
vchannel channel 0 0.6

* the logic's word steps 15 to 16 at 50 ns and back at 150 ns, with the d_cosim bridge's 0.3 ns edges
vc4 c4 0 pwl 0 0 50n 0 50.3n {vdd} 150n {vdd} 150.3n 0
vc3 c3 0 pwl 0 {vdd} 50n {vdd} 50.3n 0 150n 0 150.3n {vdd}
vc2 c2 0 pwl 0 {vdd} 50n {vdd} 50.3n 0 150n 0 150.3n {vdd}
vc1 c1 0 pwl 0 {vdd} 50n {vdd} 50.3n 0 150n 0 150.3n {vdd}
vc0 c0 0 pwl 0 {vdd} 50n {vdd} 50.3n 0 150n 0 150.3n {vdd}
vlow low 0 0
xdrv c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 low low low d4 d3 d2 d1 d0 n4 n3 n2 n1 n0
+ rd4 rd3 rd2 rd1 rd0 rst clk en vdd 0 drivers

* every bank on the buses: four c2 banks and the two c1 banks on the filter's, the replica's two on its own
xc2a channel channel d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 channel 0 capbank2
xc2b channel channel d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 channel 0 capbank2
xc2c channel channel d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 channel 0 capbank2
xc2d channel channel d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 channel 0 capbank2
xc7 channel channel d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 capbank7
xc14 channel channel d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 capbank14
xrepa channel channel rd4 rd3 rd2 rd1 rd0 vdd 0 capbank_rep
xrepb channel channel rd4 rd3 rd2 rd1 rd0 vdd 0 capbank_rep

.control
tran 50p 250n 40n
* the highest gate voltage that both switches of one branch see at once, against the channel:
* the margin by which it stays under the channel, where neither conducts while the other does
let shared = -1
foreach bit 4 3 2 1 0
  let both = (v(d$bit) + v(n$bit) - abs(v(d$bit) - v(n$bit))) / 2 - 0.6
  let worst = vecmax(both)
  echo "note: bit $bit: both gates at once at most $&worst V above the channel"
  let shared = (shared + worst + abs(shared - worst)) / 2
end
let half = v(vdd)[0] / 2
meas tran delay_d4 trig v(c4) val=$&half rise=1 targ v(d4) val=$&half rise=1
meas tran delay_n4 trig v(c4) val=$&half rise=1 targ v(n4) val=$&half fall=1
let delay_d4_ns = delay_d4 * 1e9
let delay_n4_ns = delay_n4 * 1e9
let margin = -shared
echo "overlap_margin_v = $&margin"
echo "delay_d4_ns = $&delay_d4_ns"
echo "delay_n4_ns = $&delay_n4_ns"
.endc
.end
