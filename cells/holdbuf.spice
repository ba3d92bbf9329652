.subckt holdbuf vcm sense ib hold vdd vss
* Follower that holds the open bottom plates of the c2 banks at vcm's level. refdiv's vcm is
* about 750 kOhm, so plates held there would pull it with every output's common mode; vcm only
* sees this buffer's gate. Its own offset is left on the open plates: a few mV on a branch
* that closes moves under 1 % of its charge at 0.6 V. The follower's loop closes outside,
* sense to hold, so that bench stab can break it.

* bias mirror, 2 uA in from the bias tree, 4 uA of tail
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 uA slews the banks' open capacitance, 6 pF at code 0, by 0.6 V/us
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt pfet pair for a 0.6 V input at 1.62 V; xin takes vcm and drives the mirror's diode side
xin mirror vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb hold sense tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet mirror load; long for output resistance, its pole far above the crossover
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload hold mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the single stage is stable with any load; 1 pF sets its crossover near 5 MHz at code 31,
* where no branch is open and the banks add only their switch junctions
xcomp hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1

* estimate
cwire_hold hold vss 30f
cwire_mirror mirror vss 3f
cwire_tail tail vss 3f
.ends holdbuf
