stab: differential and common-mode loop gain of each op-amp in place, and the hold buffer's loop
.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/replica.spice
.include cells/opamp.spice
.param code=0 rst_state=0

vsup vdd 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 100
iib 0 ibias 2u
rib ibias 0 100meg
ven en 0 {vdd}
xbias ibias en ib_f1 ib_f2 ib_rep ib_cmp ib_hold vdd 0 bias
xref vref en vcm rinp rinn thp thn 0 refdiv

vb4 d4 0 {vdd*floor(code/16)}
vb3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 d0 0 {vdd*(code-2*floor(code/2))}
vn4 n4 0 {vdd*(1-floor(code/16))}
vn3 n3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vn2 n2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vn1 n1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vn0 n0 0 {vdd*(1-code+2*floor(code/2))}
vrst rst 0 {vdd*rst_state}
vclk clk 0 0

* input held at vcm through the source resistance
ecm vcm_copy 0 vcm 0 1
rinp vcm_copy inp 1k
rinn vcm_copy inn 1k

* each op-amp output reaches its network through a probe: a series source and a shunt current
xop1 vp1 vm1 o1p o1n sense1 vcm ib_f1 vdd 0 opamp_core
xsense1 l1p l1n sense1 0 opamp_sense
vx1p l1p o1p dc 0 ac 0
vx1n l1n o1n dc 0 ac 0
ix1p 0 l1p dc 0 ac 0
ix1n 0 l1n dc 0 ac 0
xnet1 inp inn l1p l1n vp1 vm1 lh d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 biquad1_net

xop2 vp2 vm2 o2p o2n sense2 vcm ib_f2 vdd 0 opamp_core
xsense2 l2p l2n sense2 0 opamp_sense
vx2p l2p o2p dc 0 ac 0
vx2n l2n o2n dc 0 ac 0
ix2p 0 l2p dc 0 ac 0
ix2n 0 l2n dc 0 ac 0
xnet2 l1p l1n l2p l2n vp2 vm2 lh d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 biquad2_net
cloadp l2p 0 2p
cloadn l2n 0 2p

* the hold buffer drives the c2 banks' open plates of both biquads through its probe
xhold vcm lh ib_hold oh vdd 0 holdbuf
vxh lh oh dc 0 ac 0
ixh 0 lh dc 0 ac 0

xop3 vp3 vm3 o3p o3n sense3 vcm ib_rep vdd 0 opamp_core
xsense3 l3p l3n sense3 0 opamp_sense
vx3p l3p o3p dc 0 ac 0
vx3n l3n o3n dc 0 ac 0
ix3p 0 l3p dc 0 ac 0
ix3n 0 l3n dc 0 ac 0
* ramp taps at vcm here, so the operating point of the ramp state sits mid-supply
xnet3 vcm_copy vcm_copy thp thn l3p l3n vp3 vm3 rst d4 d3 d2 d1 d0 vdd 0 replica_net
xcmp l3p l3n clk ib_cmp q vdd 0 comparator
* the ramp state has no dc path around the integrator; 1 GOhm gives it an operating point and
* moves nothing above 1 kHz
rdc3p l3p vm3 1g
rdc3n l3n vp3 1g

.control
* Middlebrook's double injection at each op-amp output: a voltage run, then a current run,
* T = (Tv Ti - 1) / (Tv + Ti + 2); sign -1 is the differential loop, +1 the common-mode one
foreach k 1 2 3 4
  if $k = 4
    alterparam rst_state = 1
    reset
    set loop = 3
  else
    set loop = $k
  end
  foreach sign -1 1
    if $sign < 0
      set phase = 180
    else
      set phase = 0
    end
    alter @vx{$loop}p[acmag] = 0.5
    alter @vx{$loop}n[acmag] = 0.5
    alter @vx{$loop}n[acphase] = $phase
    ac dec 20 100 1g
    set voltage_run = $curplot
    let tv = -(v(o{$loop}p) + $sign * v(o{$loop}n)) / (v(l{$loop}p) + $sign * v(l{$loop}n))
    alter @vx{$loop}p[acmag] = 0
    alter @vx{$loop}n[acmag] = 0
    alter @ix{$loop}p[acmag] = 0.5
    alter @ix{$loop}n[acmag] = 0.5
    alter @ix{$loop}n[acphase] = $phase
    ac dec 20 100 1g
    let id = i(vx{$loop}p) + $sign * i(vx{$loop}n)
    let ti = id / (1 - id)
    let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let t0_db = tdb[0]
    meas ac f_unity when tdb = 0 fall = 1
    meas ac ph_unity find tph at = f_unity
    let pm = 180 + ph_unity
    echo "loop $k sign $sign dc_db $&t0_db unity_hz $&f_unity pm $&pm"
    alter @ix{$loop}p[acmag] = 0
    alter @ix{$loop}n[acmag] = 0
  end
end

* the hold buffer's loop, single-ended
alterparam rst_state = 0
reset
alter @vxh[acmag] = 1
ac dec 20 100 1g
set voltage_run = $curplot
let tv = -v(oh) / v(lh)
alter @vxh[acmag] = 0
alter @ixh[acmag] = 1
ac dec 20 100 1g
let id = i(vxh)
let ti = id / (1 - id)
let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let t0_db = tdb[0]
meas ac f_unity when tdb = 0 fall = 1
meas ac ph_unity find tph at = f_unity
let pm = 180 + ph_unity
echo "loop 5 sign 0 dc_db $&t0_db unity_hz $&f_unity pm $&pm"
.endc
.end
