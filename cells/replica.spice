.subckt replica rinp rinn thp thn outp outn vcm ib rst d4 d3 d2 d1 d0 vdd vss
xop vp vm outp outn vcm ib vdd vss opamp
xnet rinp rinn thp thn outp outn vp vm rst d4 d3 d2 d1 d0 vdd vss replica_net
.ends replica

* switches, resistors and capacitors, apart from the op-amp so that a loop probe can be
* placed between them
.subckt replica_net rinp rinn thp thn outp outn vp vm rst d4 d3 d2 d1 d0 vdd vss

* four unit segments in series
.subckt four_segments a b vss
xa a m1 vss sky130_fd_pr__res_high_po w=0.35 l=54
xb m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=54
xc m2 m3 vss sky130_fd_pr__res_high_po w=0.35 l=54
xd m3 b vss sky130_fd_pr__res_high_po w=0.35 l=54
.ends four_segments

* input resistors, 93 segments a side: 92 set the tt code at 14 against the filter's 13, and one
* segment more moves the replica's time constant by the 1.1 % that separates the two. The last
* segment is 74 um, 0.36 of a unit segment longer, which centres the calibration residual: with
* all 54 um it sat at +0.06 to +0.15 LSB over the corners and crossings on the drawn banks
* rinn feeds the inverting input of outp, so outp rises during the ramp
xrn1 rinn rn1 vss four_segments
xrn2 rn1 rn2 vss four_segments
xrn3 rn2 rn3 vss four_segments
xrn4 rn3 rn4 vss four_segments
xrn5 rn4 rn5 vss four_segments
xrn6 rn5 rn6 vss four_segments
xrn7 rn6 rn7 vss four_segments
xrn8 rn7 rn8 vss four_segments
xrn9 rn8 rn9 vss four_segments
xrn10 rn9 rn10 vss four_segments
xrn11 rn10 rn11 vss four_segments
xrn12 rn11 rn12 vss four_segments
xrn13 rn12 rn13 vss four_segments
xrn14 rn13 rn14 vss four_segments
xrn15 rn14 rn15 vss four_segments
xrn16 rn15 rn16 vss four_segments
xrn17 rn16 rn17 vss four_segments
xrn18 rn17 rn18 vss four_segments
xrn19 rn18 rn19 vss four_segments
xrn20 rn19 rn20 vss four_segments
xrn21 rn20 rn21 vss four_segments
xrn22 rn21 rn22 vss four_segments
xrn23 rn22 rn23 vss four_segments
xrn24 rn23 vm vss sky130_fd_pr__res_high_po w=0.35 l=74
xrp1 rinp rp1 vss four_segments
xrp2 rp1 rp2 vss four_segments
xrp3 rp2 rp3 vss four_segments
xrp4 rp3 rp4 vss four_segments
xrp5 rp4 rp5 vss four_segments
xrp6 rp5 rp6 vss four_segments
xrp7 rp6 rp7 vss four_segments
xrp8 rp7 rp8 vss four_segments
xrp9 rp8 rp9 vss four_segments
xrp10 rp9 rp10 vss four_segments
xrp11 rp10 rp11 vss four_segments
xrp12 rp11 rp12 vss four_segments
xrp13 rp12 rp13 vss four_segments
xrp14 rp13 rp14 vss four_segments
xrp15 rp14 rp15 vss four_segments
xrp16 rp15 rp16 vss four_segments
xrp17 rp16 rp17 vss four_segments
xrp18 rp17 rp18 vss four_segments
xrp19 rp18 rp19 vss four_segments
xrp20 rp19 rp20 vss four_segments
xrp21 rp20 rp21 vss four_segments
xrp22 rp21 rp22 vss four_segments
xrp23 rp22 rp23 vss four_segments
xrp24 rp23 vp vss sky130_fd_pr__res_high_po w=0.35 l=74

* integrating capacitors, sw side on the virtual grounds
xcapp platep vm d4 d3 d2 d1 d0 vdd vss capbank_rep
xcapn platen vp d4 d3 d2 d1 d0 vdd vss capbank_rep

* reset phases, inverters of inv_2 size
* rstb and the later rstd keep the plates off the outputs until the reset and threshold
* switches have opened, so the stored charge is never shared with the outputs.
xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstd_n rstd rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrstd_p rstd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, each output to its own inverting input
* 2 um nfets near vcm keep their pole far above the buffer's crossover
xresetp outp rst vm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetn outn rst vp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plates to the threshold taps during reset
* outp's plate stores thn, so the ramp starts with outp below outn.
* Regular pfets leave a gate near 0.8 V almost open at slow_cold (over 30 kohm), so the
* pfets of every gate here are lvt.
xthresholdp_n platep rst thn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthresholdp_p platep rstb thn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthresholdn_n platen rst thp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthresholdn_p platen rstb thp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* plates to the outputs during the ramp, in series with the integrating capacitor
xoutputp_n platep rstb outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutputp_p platep rstd outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutputn_n platen rstb outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutputn_p platen rstd outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wiring
cwire_vm vm vss 20f $ estimate
cwire_vp vp vss 20f $ estimate
cwire_platep platep vss 10f $ estimate
cwire_platen platen vss 10f $ estimate
cwire_outp outp vss 20f $ estimate
cwire_outn outn vss 20f $ estimate
cwire_rstb rstb vss 5f $ estimate
cwire_rstd rstd vss 5f $ estimate

.ends replica_net
