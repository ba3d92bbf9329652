.subckt drivers vdd vss f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 rst_in clk_in en_in t30 t29 t28 t27 t26 t25
+ t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d4 d3 d2
+ d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+ dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26
+ nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15 nt14 nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6
+ nt5 nt4 nt3 nt2 nt1 nt0 rd4 rd3 rd2 rd1 rd0 rst clk en

* filter code bits for the c2 banks, each from its non-overlapping generator below
* each bit and its complement run to the filter's four c2 banks
* d4 carries about 0.11 pF of switch gates (64 um at l = 0.15) and d0 a sixteenth of it
x4 dp4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_4
x3 dp3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_4
x2 dp2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_4
x1 dp1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_4
x0 dp0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_4
* wire to the banks only; the buffers bring their own junctions
cwire_d4 d4 vss 40f
cwire_d3 d3 vss 40f
cwire_d2 d2 vss 40f
cwire_d1 d1 vss 40f
cwire_d0 d0 vss 40f

* complements for the banks' hold switches, which carry the same gate load
* A branch's two switches must never conduct together: in a c1 bank they would short the
* inner nodes. Each bit's pair is a non-overlapping generator: d's nor waits for n to fall and
* n's for d, each fed back from the buffered output, so one rises only after the other is down.
xcb4 f4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_1
xcb3 f3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
xcb2 f2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
xcb1 f1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
xcb0 f0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
xdp4 cb4 n4 vss vss vdd vdd dp4 sky130_fd_sc_hd__nor2_1
xdp3 cb3 n3 vss vss vdd vdd dp3 sky130_fd_sc_hd__nor2_1
xdp2 cb2 n2 vss vss vdd vdd dp2 sky130_fd_sc_hd__nor2_1
xdp1 cb1 n1 vss vss vdd vdd dp1 sky130_fd_sc_hd__nor2_1
xdp0 cb0 n0 vss vss vdd vdd dp0 sky130_fd_sc_hd__nor2_1
xnp4 f4 d4 vss vss vdd vdd np4 sky130_fd_sc_hd__nor2_1
xnp3 f3 d3 vss vss vdd vdd np3 sky130_fd_sc_hd__nor2_1
xnp2 f2 d2 vss vss vdd vdd np2 sky130_fd_sc_hd__nor2_1
xnp1 f1 d1 vss vss vdd vdd np1 sky130_fd_sc_hd__nor2_1
xnp0 f0 d0 vss vss vdd vdd np0 sky130_fd_sc_hd__nor2_1
xn4 np4 vss vss vdd vdd n4 sky130_fd_sc_hd__buf_4
xn3 np3 vss vss vdd vdd n3 sky130_fd_sc_hd__buf_4
xn2 np2 vss vss vdd vdd n2 sky130_fd_sc_hd__buf_4
xn1 np1 vss vss vdd vdd n1 sky130_fd_sc_hd__buf_4
xn0 np0 vss vss vdd vdd n0 sky130_fd_sc_hd__buf_4
cwire_n4 n4 vss 40f
cwire_n3 n3 vss 40f
cwire_n2 n2 vss 40f
cwire_n1 n1 vss 40f
cwire_n0 n0 vss 40f

* thermometer lines of the c1 banks, one unit row each in both banks
* Each line's switch and hold gates come from a nor2 pair fed back from each other's output,
* so one rises only after the other is down; a line carries 10.5 um of gate and its wire, which
* a nor2_1 drives in about 2 ns at slow_cold.
xtb0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xtb1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xtb2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xtb3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xtb4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xtb5 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_1
xtb6 t6 vss vss vdd vdd tb6 sky130_fd_sc_hd__inv_1
xtb7 t7 vss vss vdd vdd tb7 sky130_fd_sc_hd__inv_1
xtb8 t8 vss vss vdd vdd tb8 sky130_fd_sc_hd__inv_1
xtb9 t9 vss vss vdd vdd tb9 sky130_fd_sc_hd__inv_1
xtb10 t10 vss vss vdd vdd tb10 sky130_fd_sc_hd__inv_1
xtb11 t11 vss vss vdd vdd tb11 sky130_fd_sc_hd__inv_1
xtb12 t12 vss vss vdd vdd tb12 sky130_fd_sc_hd__inv_1
xtb13 t13 vss vss vdd vdd tb13 sky130_fd_sc_hd__inv_1
xtb14 t14 vss vss vdd vdd tb14 sky130_fd_sc_hd__inv_1
xtb15 t15 vss vss vdd vdd tb15 sky130_fd_sc_hd__inv_1
xtb16 t16 vss vss vdd vdd tb16 sky130_fd_sc_hd__inv_1
xtb17 t17 vss vss vdd vdd tb17 sky130_fd_sc_hd__inv_1
xtb18 t18 vss vss vdd vdd tb18 sky130_fd_sc_hd__inv_1
xtb19 t19 vss vss vdd vdd tb19 sky130_fd_sc_hd__inv_1
xtb20 t20 vss vss vdd vdd tb20 sky130_fd_sc_hd__inv_1
xtb21 t21 vss vss vdd vdd tb21 sky130_fd_sc_hd__inv_1
xtb22 t22 vss vss vdd vdd tb22 sky130_fd_sc_hd__inv_1
xtb23 t23 vss vss vdd vdd tb23 sky130_fd_sc_hd__inv_1
xtb24 t24 vss vss vdd vdd tb24 sky130_fd_sc_hd__inv_1
xtb25 t25 vss vss vdd vdd tb25 sky130_fd_sc_hd__inv_1
xtb26 t26 vss vss vdd vdd tb26 sky130_fd_sc_hd__inv_1
xtb27 t27 vss vss vdd vdd tb27 sky130_fd_sc_hd__inv_1
xtb28 t28 vss vss vdd vdd tb28 sky130_fd_sc_hd__inv_1
xtb29 t29 vss vss vdd vdd tb29 sky130_fd_sc_hd__inv_1
xtb30 t30 vss vss vdd vdd tb30 sky130_fd_sc_hd__inv_1
xdt0 tb0 nt0 vss vss vdd vdd dt0 sky130_fd_sc_hd__nor2_1
xdt1 tb1 nt1 vss vss vdd vdd dt1 sky130_fd_sc_hd__nor2_1
xdt2 tb2 nt2 vss vss vdd vdd dt2 sky130_fd_sc_hd__nor2_1
xdt3 tb3 nt3 vss vss vdd vdd dt3 sky130_fd_sc_hd__nor2_1
xdt4 tb4 nt4 vss vss vdd vdd dt4 sky130_fd_sc_hd__nor2_1
xdt5 tb5 nt5 vss vss vdd vdd dt5 sky130_fd_sc_hd__nor2_1
xdt6 tb6 nt6 vss vss vdd vdd dt6 sky130_fd_sc_hd__nor2_1
xdt7 tb7 nt7 vss vss vdd vdd dt7 sky130_fd_sc_hd__nor2_1
xdt8 tb8 nt8 vss vss vdd vdd dt8 sky130_fd_sc_hd__nor2_1
xdt9 tb9 nt9 vss vss vdd vdd dt9 sky130_fd_sc_hd__nor2_1
xdt10 tb10 nt10 vss vss vdd vdd dt10 sky130_fd_sc_hd__nor2_1
xdt11 tb11 nt11 vss vss vdd vdd dt11 sky130_fd_sc_hd__nor2_1
xdt12 tb12 nt12 vss vss vdd vdd dt12 sky130_fd_sc_hd__nor2_1
xdt13 tb13 nt13 vss vss vdd vdd dt13 sky130_fd_sc_hd__nor2_1
xdt14 tb14 nt14 vss vss vdd vdd dt14 sky130_fd_sc_hd__nor2_1
xdt15 tb15 nt15 vss vss vdd vdd dt15 sky130_fd_sc_hd__nor2_1
xdt16 tb16 nt16 vss vss vdd vdd dt16 sky130_fd_sc_hd__nor2_1
xdt17 tb17 nt17 vss vss vdd vdd dt17 sky130_fd_sc_hd__nor2_1
xdt18 tb18 nt18 vss vss vdd vdd dt18 sky130_fd_sc_hd__nor2_1
xdt19 tb19 nt19 vss vss vdd vdd dt19 sky130_fd_sc_hd__nor2_1
xdt20 tb20 nt20 vss vss vdd vdd dt20 sky130_fd_sc_hd__nor2_1
xdt21 tb21 nt21 vss vss vdd vdd dt21 sky130_fd_sc_hd__nor2_1
xdt22 tb22 nt22 vss vss vdd vdd dt22 sky130_fd_sc_hd__nor2_1
xdt23 tb23 nt23 vss vss vdd vdd dt23 sky130_fd_sc_hd__nor2_1
xdt24 tb24 nt24 vss vss vdd vdd dt24 sky130_fd_sc_hd__nor2_1
xdt25 tb25 nt25 vss vss vdd vdd dt25 sky130_fd_sc_hd__nor2_1
xdt26 tb26 nt26 vss vss vdd vdd dt26 sky130_fd_sc_hd__nor2_1
xdt27 tb27 nt27 vss vss vdd vdd dt27 sky130_fd_sc_hd__nor2_1
xdt28 tb28 nt28 vss vss vdd vdd dt28 sky130_fd_sc_hd__nor2_1
xdt29 tb29 nt29 vss vss vdd vdd dt29 sky130_fd_sc_hd__nor2_1
xdt30 tb30 nt30 vss vss vdd vdd dt30 sky130_fd_sc_hd__nor2_1
xnt0 t0 dt0 vss vss vdd vdd nt0 sky130_fd_sc_hd__nor2_1
xnt1 t1 dt1 vss vss vdd vdd nt1 sky130_fd_sc_hd__nor2_1
xnt2 t2 dt2 vss vss vdd vdd nt2 sky130_fd_sc_hd__nor2_1
xnt3 t3 dt3 vss vss vdd vdd nt3 sky130_fd_sc_hd__nor2_1
xnt4 t4 dt4 vss vss vdd vdd nt4 sky130_fd_sc_hd__nor2_1
xnt5 t5 dt5 vss vss vdd vdd nt5 sky130_fd_sc_hd__nor2_1
xnt6 t6 dt6 vss vss vdd vdd nt6 sky130_fd_sc_hd__nor2_1
xnt7 t7 dt7 vss vss vdd vdd nt7 sky130_fd_sc_hd__nor2_1
xnt8 t8 dt8 vss vss vdd vdd nt8 sky130_fd_sc_hd__nor2_1
xnt9 t9 dt9 vss vss vdd vdd nt9 sky130_fd_sc_hd__nor2_1
xnt10 t10 dt10 vss vss vdd vdd nt10 sky130_fd_sc_hd__nor2_1
xnt11 t11 dt11 vss vss vdd vdd nt11 sky130_fd_sc_hd__nor2_1
xnt12 t12 dt12 vss vss vdd vdd nt12 sky130_fd_sc_hd__nor2_1
xnt13 t13 dt13 vss vss vdd vdd nt13 sky130_fd_sc_hd__nor2_1
xnt14 t14 dt14 vss vss vdd vdd nt14 sky130_fd_sc_hd__nor2_1
xnt15 t15 dt15 vss vss vdd vdd nt15 sky130_fd_sc_hd__nor2_1
xnt16 t16 dt16 vss vss vdd vdd nt16 sky130_fd_sc_hd__nor2_1
xnt17 t17 dt17 vss vss vdd vdd nt17 sky130_fd_sc_hd__nor2_1
xnt18 t18 dt18 vss vss vdd vdd nt18 sky130_fd_sc_hd__nor2_1
xnt19 t19 dt19 vss vss vdd vdd nt19 sky130_fd_sc_hd__nor2_1
xnt20 t20 dt20 vss vss vdd vdd nt20 sky130_fd_sc_hd__nor2_1
xnt21 t21 dt21 vss vss vdd vdd nt21 sky130_fd_sc_hd__nor2_1
xnt22 t22 dt22 vss vss vdd vdd nt22 sky130_fd_sc_hd__nor2_1
xnt23 t23 dt23 vss vss vdd vdd nt23 sky130_fd_sc_hd__nor2_1
xnt24 t24 dt24 vss vss vdd vdd nt24 sky130_fd_sc_hd__nor2_1
xnt25 t25 dt25 vss vss vdd vdd nt25 sky130_fd_sc_hd__nor2_1
xnt26 t26 dt26 vss vss vdd vdd nt26 sky130_fd_sc_hd__nor2_1
xnt27 t27 dt27 vss vss vdd vdd nt27 sky130_fd_sc_hd__nor2_1
xnt28 t28 dt28 vss vss vdd vdd nt28 sky130_fd_sc_hd__nor2_1
xnt29 t29 dt29 vss vss vdd vdd nt29 sky130_fd_sc_hd__nor2_1
xnt30 t30 dt30 vss vss vdd vdd nt30 sky130_fd_sc_hd__nor2_1
cwire_dt0 dt0 vss 20f
cwire_dt1 dt1 vss 20f
cwire_dt2 dt2 vss 20f
cwire_dt3 dt3 vss 20f
cwire_dt4 dt4 vss 20f
cwire_dt5 dt5 vss 20f
cwire_dt6 dt6 vss 20f
cwire_dt7 dt7 vss 20f
cwire_dt8 dt8 vss 20f
cwire_dt9 dt9 vss 20f
cwire_dt10 dt10 vss 20f
cwire_dt11 dt11 vss 20f
cwire_dt12 dt12 vss 20f
cwire_dt13 dt13 vss 20f
cwire_dt14 dt14 vss 20f
cwire_dt15 dt15 vss 20f
cwire_dt16 dt16 vss 20f
cwire_dt17 dt17 vss 20f
cwire_dt18 dt18 vss 20f
cwire_dt19 dt19 vss 20f
cwire_dt20 dt20 vss 20f
cwire_dt21 dt21 vss 20f
cwire_dt22 dt22 vss 20f
cwire_dt23 dt23 vss 20f
cwire_dt24 dt24 vss 20f
cwire_dt25 dt25 vss 20f
cwire_dt26 dt26 vss 20f
cwire_dt27 dt27 vss 20f
cwire_dt28 dt28 vss 20f
cwire_dt29 dt29 vss 20f
cwire_dt30 dt30 vss 20f
cwire_nt0 nt0 vss 20f
cwire_nt1 nt1 vss 20f
cwire_nt2 nt2 vss 20f
cwire_nt3 nt3 vss 20f
cwire_nt4 nt4 vss 20f
cwire_nt5 nt5 vss 20f
cwire_nt6 nt6 vss 20f
cwire_nt7 nt7 vss 20f
cwire_nt8 nt8 vss 20f
cwire_nt9 nt9 vss 20f
cwire_nt10 nt10 vss 20f
cwire_nt11 nt11 vss 20f
cwire_nt12 nt12 vss 20f
cwire_nt13 nt13 vss 20f
cwire_nt14 nt14 vss 20f
cwire_nt15 nt15 vss 20f
cwire_nt16 nt16 vss 20f
cwire_nt17 nt17 vss 20f
cwire_nt18 nt18 vss 20f
cwire_nt19 nt19 vss 20f
cwire_nt20 nt20 vss 20f
cwire_nt21 nt21 vss 20f
cwire_nt22 nt22 vss 20f
cwire_nt23 nt23 vss 20f
cwire_nt24 nt24 vss 20f
cwire_nt25 nt25 vss 20f
cwire_nt26 nt26 vss 20f
cwire_nt27 nt27 vss 20f
cwire_nt28 nt28 vss 20f
cwire_nt29 nt29 vss 20f
cwire_nt30 nt30 vss 20f

* replica code bits
* the trial code changes while the replica is in reset, half a clock period before its ramp, and
* drives the replica's two banks alone
xr4 r4 vss vss vdd vdd rd4 sky130_fd_sc_hd__buf_2
xr3 r3 vss vss vdd vdd rd3 sky130_fd_sc_hd__buf_2
xr2 r2 vss vss vdd vdd rd2 sky130_fd_sc_hd__buf_2
xr1 r1 vss vss vdd vdd rd1 sky130_fd_sc_hd__buf_2
xr0 r0 vss vss vdd vdd rd0 sky130_fd_sc_hd__buf_2
cwire_rd4 rd4 vss 20f
cwire_rd3 rd3 vss 20f
cwire_rd2 rd2 vss 20f
cwire_rd1 rd1 vss 20f
cwire_rd0 rd0 vss 20f

* replica reset, comparator clock, calibration enable
xrst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
xen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
cwire_rst rst vss 15f
cwire_clk clk vss 15f
cwire_en en vss 25f

.ends drivers
