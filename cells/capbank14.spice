.subckt capbank14 top sw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss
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
xunit0_0 top sw d0 n0 vss capbank14_unit
xunit1_0 top sw d1 n1 vss capbank14_unit
xunit1_1 top sw d1 n1 vss capbank14_unit
xunit2_0 top sw d2 n2 vss capbank14_unit
xunit2_1 top sw d2 n2 vss capbank14_unit
xunit2_2 top sw d2 n2 vss capbank14_unit
xunit2_3 top sw d2 n2 vss capbank14_unit
xunit3_0 top sw d3 n3 vss capbank14_unit
xunit3_1 top sw d3 n3 vss capbank14_unit
xunit3_2 top sw d3 n3 vss capbank14_unit
xunit3_3 top sw d3 n3 vss capbank14_unit
xunit3_4 top sw d3 n3 vss capbank14_unit
xunit3_5 top sw d3 n3 vss capbank14_unit
xunit3_6 top sw d3 n3 vss capbank14_unit
xunit3_7 top sw d3 n3 vss capbank14_unit
xunit4_0 top sw d4 n4 vss capbank14_unit
xunit4_1 top sw d4 n4 vss capbank14_unit
xunit4_2 top sw d4 n4 vss capbank14_unit
xunit4_3 top sw d4 n4 vss capbank14_unit
xunit4_4 top sw d4 n4 vss capbank14_unit
xunit4_5 top sw d4 n4 vss capbank14_unit
xunit4_6 top sw d4 n4 vss capbank14_unit
xunit4_7 top sw d4 n4 vss capbank14_unit
xunit4_8 top sw d4 n4 vss capbank14_unit
xunit4_9 top sw d4 n4 vss capbank14_unit
xunit4_10 top sw d4 n4 vss capbank14_unit
xunit4_11 top sw d4 n4 vss capbank14_unit
xunit4_12 top sw d4 n4 vss capbank14_unit
xunit4_13 top sw d4 n4 vss capbank14_unit
xunit4_14 top sw d4 n4 vss capbank14_unit
xunit4_15 top sw d4 n4 vss capbank14_unit

.ends capbank14

.subckt capbank14_unit top sw d n vss
* one unit of 14 cells with its two fingers
* 7 um of switch per 14 cells gives every branch of every bank the same ron*c,
* under 0.4 ns at slow_cold. Narrower fingers lose it to the narrow-width threshold rise.
xcap top plate sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=14 mult=14
xswitch plate d sw vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.26 as=2.52 pd=7.36 ps=14.72
xhold plate n top vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.26 as=2.52 pd=7.36 ps=14.72

.ends capbank14_unit
