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
* thermometer lines of the c1 banks
vdt0 dt0 0 {vdd*(code>0)}
vdt1 dt1 0 {vdd*(code>1)}
vdt2 dt2 0 {vdd*(code>2)}
vdt3 dt3 0 {vdd*(code>3)}
vdt4 dt4 0 {vdd*(code>4)}
vdt5 dt5 0 {vdd*(code>5)}
vdt6 dt6 0 {vdd*(code>6)}
vdt7 dt7 0 {vdd*(code>7)}
vdt8 dt8 0 {vdd*(code>8)}
vdt9 dt9 0 {vdd*(code>9)}
vdt10 dt10 0 {vdd*(code>10)}
vdt11 dt11 0 {vdd*(code>11)}
vdt12 dt12 0 {vdd*(code>12)}
vdt13 dt13 0 {vdd*(code>13)}
vdt14 dt14 0 {vdd*(code>14)}
vdt15 dt15 0 {vdd*(code>15)}
vdt16 dt16 0 {vdd*(code>16)}
vdt17 dt17 0 {vdd*(code>17)}
vdt18 dt18 0 {vdd*(code>18)}
vdt19 dt19 0 {vdd*(code>19)}
vdt20 dt20 0 {vdd*(code>20)}
vdt21 dt21 0 {vdd*(code>21)}
vdt22 dt22 0 {vdd*(code>22)}
vdt23 dt23 0 {vdd*(code>23)}
vdt24 dt24 0 {vdd*(code>24)}
vdt25 dt25 0 {vdd*(code>25)}
vdt26 dt26 0 {vdd*(code>26)}
vdt27 dt27 0 {vdd*(code>27)}
vdt28 dt28 0 {vdd*(code>28)}
vdt29 dt29 0 {vdd*(code>29)}
vdt30 dt30 0 {vdd*(code>30)}
vnt0 nt0 0 {vdd*(1-(code>0))}
vnt1 nt1 0 {vdd*(1-(code>1))}
vnt2 nt2 0 {vdd*(1-(code>2))}
vnt3 nt3 0 {vdd*(1-(code>3))}
vnt4 nt4 0 {vdd*(1-(code>4))}
vnt5 nt5 0 {vdd*(1-(code>5))}
vnt6 nt6 0 {vdd*(1-(code>6))}
vnt7 nt7 0 {vdd*(1-(code>7))}
vnt8 nt8 0 {vdd*(1-(code>8))}
vnt9 nt9 0 {vdd*(1-(code>9))}
vnt10 nt10 0 {vdd*(1-(code>10))}
vnt11 nt11 0 {vdd*(1-(code>11))}
vnt12 nt12 0 {vdd*(1-(code>12))}
vnt13 nt13 0 {vdd*(1-(code>13))}
vnt14 nt14 0 {vdd*(1-(code>14))}
vnt15 nt15 0 {vdd*(1-(code>15))}
vnt16 nt16 0 {vdd*(1-(code>16))}
vnt17 nt17 0 {vdd*(1-(code>17))}
vnt18 nt18 0 {vdd*(1-(code>18))}
vnt19 nt19 0 {vdd*(1-(code>19))}
vnt20 nt20 0 {vdd*(1-(code>20))}
vnt21 nt21 0 {vdd*(1-(code>21))}
vnt22 nt22 0 {vdd*(1-(code>22))}
vnt23 nt23 0 {vdd*(1-(code>23))}
vnt24 nt24 0 {vdd*(1-(code>24))}
vnt25 nt25 0 {vdd*(1-(code>25))}
vnt26 nt26 0 {vdd*(1-(code>26))}
vnt27 nt27 0 {vdd*(1-(code>27))}
vnt28 nt28 0 {vdd*(1-(code>28))}
vnt29 nt29 0 {vdd*(1-(code>29))}
vnt30 nt30 0 {vdd*(1-(code>30))}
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
xnet1 inp inn l1p l1n vp1 vm1 lh d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26 dt25 dt24
+ dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3
+ dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15 nt14
+ nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0 0 biquad1_net

xop2 vp2 vm2 o2p o2n sense2 vcm ib_f2 vdd 0 opamp_core
xsense2 l2p l2n sense2 0 opamp_sense
vx2p l2p o2p dc 0 ac 0
vx2n l2n o2n dc 0 ac 0
ix2p 0 l2p dc 0 ac 0
ix2n 0 l2n dc 0 ac 0
xnet2 l1p l1n l2p l2n vp2 vm2 lh d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26 dt25 dt24
+ dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3
+ dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15 nt14
+ nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0 0 biquad2_net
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
