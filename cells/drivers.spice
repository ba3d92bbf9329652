.subckt drivers f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 rst_in clk_in en_in d4 d3 d2 d1 d0 n4 n3 n2 n1 n0
+ rd4 rd3 rd2 rd1 rd0 rst clk en vdd vss

* filter code bits, each from its non-overlapping generator below
* each bit and its complement run to the filter's six capacitor banks
* d4 carries about 0.4 pF of switch gates (232 um at l = 0.15) and d0 a sixteenth of it, so
* buf_4 keeps every bit's edge under 5 ns at slow_cold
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
