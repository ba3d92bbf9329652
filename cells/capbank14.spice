.subckt capbank14 top sw
+ dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15 nt14 nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0
+ vss
* Across the inner nodes of a biquad both plates swing by the same small amount, so either
* node can take the switches. The sw node then carries the bottom plates and switch junctions,
* about 3 % of the bank, to vss alone.

* fixed part, 16 units of 14 cells
xfixed top sw sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=224 mult=224

* binary branches
* Each branch has two switches of one size: d closes it onto sw, and its complement n shorts an
* open branch's bottom plate to its own top plate. A shorted branch holds no charge, so one that
* closes moves only the charge of the inner nodes' small differential swing; held at vcm instead,
* an open branch would load one inner node alone. The two gates are driven in antiphase from
* the same bit, and with both channels near vcm (0.6 V) they cross at about vdd/2, where neither
* conducts, so the inner nodes are never shorted.
* Each unit has its own switch and hold finger, so that no plate of one branch runs beside
* another's: with the open plates at the top plate and the closed ones at sw, any coupling
* between two branches' plates would count whenever their states differ.
xunit0 top sw dt0 nt0 vss capbank14_unit
xunit1 top sw dt1 nt1 vss capbank14_unit
xunit2 top sw dt2 nt2 vss capbank14_unit
xunit3 top sw dt3 nt3 vss capbank14_unit
xunit4 top sw dt4 nt4 vss capbank14_unit
xunit5 top sw dt5 nt5 vss capbank14_unit
xunit6 top sw dt6 nt6 vss capbank14_unit
xunit7 top sw dt7 nt7 vss capbank14_unit
xunit8 top sw dt8 nt8 vss capbank14_unit
xunit9 top sw dt9 nt9 vss capbank14_unit
xunit10 top sw dt10 nt10 vss capbank14_unit
xunit11 top sw dt11 nt11 vss capbank14_unit
xunit12 top sw dt12 nt12 vss capbank14_unit
xunit13 top sw dt13 nt13 vss capbank14_unit
xunit14 top sw dt14 nt14 vss capbank14_unit
xunit15 top sw dt15 nt15 vss capbank14_unit
xunit16 top sw dt16 nt16 vss capbank14_unit
xunit17 top sw dt17 nt17 vss capbank14_unit
xunit18 top sw dt18 nt18 vss capbank14_unit
xunit19 top sw dt19 nt19 vss capbank14_unit
xunit20 top sw dt20 nt20 vss capbank14_unit
xunit21 top sw dt21 nt21 vss capbank14_unit
xunit22 top sw dt22 nt22 vss capbank14_unit
xunit23 top sw dt23 nt23 vss capbank14_unit
xunit24 top sw dt24 nt24 vss capbank14_unit
xunit25 top sw dt25 nt25 vss capbank14_unit
xunit26 top sw dt26 nt26 vss capbank14_unit
xunit27 top sw dt27 nt27 vss capbank14_unit
xunit28 top sw dt28 nt28 vss capbank14_unit
xunit29 top sw dt29 nt29 vss capbank14_unit
xunit30 top sw dt30 nt30 vss capbank14_unit

.ends capbank14

.subckt capbank14_unit top sw d n vss
* one unit of 14 cells with its two fingers
* 7 um of switch per 14 cells gives every branch of every bank the same ron*c,
* under 0.4 ns at slow_cold. Narrower fingers lose it to the narrow-width threshold rise.
xcap top plate sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=14 mult=14
xswitch plate d sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.26 as=2.52 pd=7.36 ps=14.72
xhold plate n top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.26 as=2.52 pd=7.36 ps=14.72

.ends capbank14_unit
