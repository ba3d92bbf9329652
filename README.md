# Sundew-Tune

Sundew-Tune is a self-calibrating channel-select lowpass for the I path of a zero-IF sensor-node
receiver, on SKY130 with 1.8 V devices. It is a fully differential fourth-order Butterworth filter
with a 100 kHz cutoff and 12 dB of gain, built from two multiple-feedback biquads. Every filter
capacitor is a fixed part of 16 units in parallel with a binary array of 1 to 16 units, and one
5-bit word sets all of them. At start-up a replica integrator, a latched comparator and a
successive-approximation search set that word, so that the cutoff lands within 6 % of 100 kHz at
every corner. The whole IP draws under 180 uA after calibration.

```
 inp,inn ──►[biquad1 Q=0.541 K=4]──►[biquad2 Q=1.307 K=1]──► outp,outn   (2 pF a side)
                  ▲ d[4:0], n[4:0], hold  ▲ d[4:0], n[4:0], hold
 ibias ──►[bias]──► ib_f1, ib_f2, ib_rep, ib_cmp, ib_hold          ┌───────────────┐
 vref ───►[refdiv]──► vcm ──►[holdbuf]──► hold (open c2 plates)     │ sundew_cal    │◄── clk 1 MHz
                      ramp taps rin±, threshold taps th±            │ (SystemVerilog│◄── rst_n
                        │                                           │  search)      │──► done
 [replica integrator, 15.5 + D units]──► rep_out± ──►[comparator]──►│               │
 d[4:0], n[4:0], rst, clk, en ◄──[drivers, sky130_fd_sc_hd]◄───────┴───────────────┘
```

## Results

The figures below come from the CI run on commit 4608870, `bash .ci/run` on a clean clone, which makes
`signoff run` on every configuration in signoff/: sundew.toml, and opamp.toml, capbank.toml and
comparator.toml for the drawn blocks. In every bench the drawn cells are their extraction: the
three op-amps (both biquads and the replica), the eight capacitor banks and the comparator. The
other blocks (the biquads' and replica's resistors and switches, refdiv, bias and the hold buffer)
are schematics with the kit's models, junction areas on every transistor and estimated wire loads,
and the kit's cells of the drivers are simulated from the kit's own layout, extracted. signoff
marks these verdicts "on the schematic" because those blocks are not drawn.
The corners are those of the specification's Rows section: tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -20 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Cutoff after calibration | 94 to 106 kHz | 100.91 | 100.46 | 100.15 | cal |
| Cutoff, 16 mismatch samples | 94 to 106 kHz | 97.51 to 101.07 | 100.33 to 100.62 | 100.00 to 100.30 | cal |
| Code found by calibration | | 13 | 7 | 22 | cal |
| Calibration's code less the filter's nearest code | 0 codes | 0 | 0 | 0 | nearest |
| Calibration residual on the transistors | -0.5 to 0.5 LSB | +0.070 | +0.050 | +0.097 | nearest |
| Code frozen after reset release | at most 40 us | 26.50 | 26.50 | 26.50 | cal |
| Supply current after calibration | at most 180 uA | 66.9 | | | cal |
| Gain at 10 kHz | 11 to 13 dB | 12.01 | 12.01 | 12.00 | ac |
| Attenuation at 1 MHz | at least 40 dB | 80.9 | 81.3 | 80.9 | ac |
| Worst code step against one unit, 32 codes, at -3 dB | at most 0.05 LSB | 0.0016 | 0.0021 | 0.0018 | ac |
| Worst code step against one unit, 32 codes, at 1 MHz | at most 0.05 LSB | 0.0094 | 0.0148 | 0.0076 | ac |
| Input-referred noise, 1 to 100 kHz | at most 150 uVrms | 85.2 | 80.7 | 90.5 | noise |
| THD, 20 kHz, 0.6 Vpp differential out | at most -55 dB | -108.1 | -109.8 | -105.8 | thd |
| IM3, 400 and 750 kHz tones (stretch) | at most -60 dBc | -136.1 | | | im3 |
| Lowest phase margin, biquad1 DM / CM | at least 55 deg | 99.0 / 80.1 | 73.1 / 88.0 | 99.5 / 72.4 | stab |
| Lowest phase margin, biquad2 DM / CM | at least 55 deg | 80.8 / 69.3 | 82.7 / 78.1 | 73.0 / 60.5 | stab |
| Lowest phase margin, replica DM / CM | at least 55 deg | 72.3 / 79.4 | 74.5 / 88.4 | 63.7 / 70.4 | stab |
| Output common modes settled after the supply ramp | at most 20 us | 1.37 | 1.73 | 1.17 | startup |
| Code change on recalibration after a 20 us reset | 0 codes | 0 | 0 | 0 | recal |
| Code frozen after the second reset release | at most 40 us | 26.50 | 26.50 | 26.50 | recal |
| Model against transistors, cutoff at equal code | at most 3 % | 0.51 | 0.40 | 0.70 | model_agree |
| Model calibration residual | -0.5 to 0.5 LSB | +0.12 | +0.03 | +0.17 | model_agree |
| Model cutoff over 500 draws (stretch) | within 6 % | 2.38 | | | model_mc |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown logic outputs after reset, Icarus | 0 | 0 | | | logic |
| Routing violations, stock flow | 0 | 0 | | | flow |
| Setup slack, slow corner, 5 % derate | at least 0 ns | 297.40 | | | flow |
| Hold slack, fast corner, 5 % derate | at least 0 ns | 0.105 | | | flow |

The filter benches (ac, noise, thd, im3) first search, in the same ngspice session, for the code
whose cutoff is nearest 100 kHz, while the specification takes the filter rows at the code that
calibration gives. Bench nearest ties the two together. It calibrates the whole circuit through
d_cosim up to done, then runs the filter benches' own search, and row nearest_code fails unless
both give the same code. The same bench reads the replica's decision point from the ramp at the
five strobes, and row calibration_residual_transistors holds the calibration residual on the
transistors (decision point less half a code less the filter's continuous code at 100 kHz) within
-0.5 to +0.5 LSB, as row calibration_residual holds the model's, since past that a die whose filter
sits at its code's centre is calibrated one code off. Bench ac also takes its 32-code sweep on a
grid of 200 points a decade and gives the worst step of 1/fc between adjacent codes against one
unit, which row code_steps holds at 0.05 LSB. A branch missing from a c2 bank moves that step by
about 0.24 LSB, while one missing from a c1 bank moves it by only 0.02 to 0.04 LSB, because a larger
c1 lowers f0 and raises Q and the two nearly cancel at -3 dB. At 1 MHz, the sweep's last point,
the gain goes as 1 / (C1 C2 C1' C2'), so the same sweep gives the worst step of |H(1 MHz)|^(-1/4),
which row stopband_code_steps holds at 0.05 LSB: a missing branch moves it by 0.26 to 0.28 LSB in a
c1 bank and 0.13 LSB in a c2 bank's side (bench ac at tt on copies of the project). The design
notes derive both limits from the banks' matching. Each filter bench, and nearest, stops with an
error when the netlist that signoff gives it holds a drawn cell's schematic (op-amp, capacitor
banks, comparator) instead of its extraction, and so does the model's fit. Phase margins are the lower of codes 0 and 31, and for the replica the
lower of its reset and ramp states. The mismatch rows at slow_cold and fast_hot are the project's
own, beside the specification's row at tt. The 97.51 kHz sample at tt is the one sample of 16 that
rounded to code 14, and at slow_cold and fast_hot every sample kept the nominal code.

The THD and IM3 figures are the circuit's own distortion and not a limit of the transient's
accuracy. With the tones 6 dB larger, HD3 rose by 13.9 dB and IM3 by 11.9 dB against the tone, as
third-order products do, and a run with a five times smaller step and reltol of 1e-5 moved neither
figure by more than 0.12 dB (see the design notes). Those runs were made on the op-amp's schematic
at tt. HD3 sets the THD figure at every corner.

The same benches and every block's shortest bench were run at the crossings of the supply,
temperature, process and passive ranges, on the extracted op-amp, and `doc/crossings.md` gives
every figure. Every row held there, with cutoffs from 97.11 to 102.12 kHz over codes 4 to 27 and
the lowest loop margin 61.4 degrees. The op-amp's GBW falls to 6.5 MHz at 85 C with slow devices or
high passives, under the 8 MHz of the plan's budget, while its margin and every row still hold.
Every row of the specification is met and every part is built, so `signoff/pending`, which CI
prints, is empty, and both configurations end in SIGNOFF PASS.

The model rows come from the Verilog-A model (below) and the logic and flow rows from the RTL of
the calibration logic, so no analog corner bears on them and signoff runs them once, at tt.
doc/datasheet.md gives the characteristics with their least, typical and greatest values over the
corners, the mismatch samples and the crossings, with the response, step, calibration, noise,
distortion and model plots.

## Model

model/sundew.va is a Verilog-A model of the filter and the replica, compiled by OpenVAF
(`make model`) and loaded through signoff's `[spice] osdi`. Its op-amp has one pole with A0, GBW,
input capacitance and input offset, and holds its output common mode at vcm. Each biquad is the
multiple-feedback network with the cells' resistors in unit segments (each segment counted by its
resistance against the 54 um unit's) and capacitor cell counts, the
code, the banks' switch and bottom-plate parasitics, and the thermal noise of every resistor. The
replica integrates on 15.5 + D units and stores its op-amp's offset in reset, and the comparator
tracks while its clock is low, holds while it is high and gives the sign of the held difference
less its offset. Everything is continuous-time, since OpenVAF computes events wrongly.
model/sundew.spice wires the model blocks as the cells wire the transistors, and the search is the
same RTL through d_cosim.

Benches model_agree and model_mc fit the model at their own corner before they use it, from block
simulations through signoff's netlist (model/fit.py). The op-amp's A0, GBW and input
capacitance come from its extraction in place, the unit segment and unit cell with the banks'
parasitics from ac admittance of the kit's devices, and the replica's time constant from the
replica cell. The comparator's offset sigma (trip points of 24 comparators) and the replica
op-amp's (32 buffers) come from the kit's own mismatch draws. The design notes give each fit.

From the CI run, at tt / slow_cold / fast_hot:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model against transistors, worst of codes 5, 10, 19, 28 and the code nearest 100 kHz | -0.51 % | -0.40 % | -0.70 % |
| Code nearest 100 kHz, model and transistors | 13 | 7 | 22 |
| Calibration residual (replica decision against the filter's ideal code) | +0.12 LSB | +0.03 LSB | +0.17 LSB |
| Op-amp A0 / GBW | 64.4 dB / 8.41 MHz | 66.0 dB / 8.06 MHz | 62.3 dB / 8.83 MHz |
| Offset sigma, comparator / replica op-amp | 0.53 / 1.46 mV | 0.55 / 1.43 mV | 0.56 / 1.48 mV |

The model reads 0.2 to 0.7 % low at every code, mostly because its op-amp has one pole. model_mc
runs the whole calibration on the model, one short ngspice process a draw with the RTL through
d_cosim, for 500 fixed-seed draws of R and C (each uniform within 20 %) with comparator and
replica op-amp offsets. It then takes each draw's cutoff from an ac run of the model at the code
found. Over the 500 draws the codes spread from 4 to 27 and the cutoff from 97.62 to 102.24 kHz,
at most 2.38 % from 100 kHz.

## Calibration logic

rtl/sundew_cal.sv is checked by a self-checking testbench, tests/rtl/cal_bench.sv, around a
behavioural replica and comparator (tests/rtl/replica_comparator.sv) that keep a trial when
15.5 + code < 16 + D* plus the comparator's offset. It runs D* = 13.3 and 13.7 (codes 13 and 14), a
sweep of D* from -1.47 to 32.53 in steps of 1/16 LSB with offsets of either sign, and a reset in
each of 60 half-cycles of a calibration, shorter and longer than a trial. It checks the code, done,
cal_en, the freeze time of 27 rising edges, the code and replica reset during reset, the 4 us ramp,
and that rep_rst rises only on falling clock edges and never on a strobe edge. tests/rtl/reset_bench.sv
starts from unknown registers and counts every x or z output bit after reset. Bench `logic` runs
both in Icarus.

Bench `flow` runs the stock OpenROAD flow (flow/config.mk, flow/constraint.sdc) on sundew_cal for
sky130hd, repairing at a slow corner (ss, 1.60 V, -40 C, slower than ss at 100 C for these cells)
and a fast corner (ff, 1.95 V, -40 C, the kit's fastest), with a 1 MHz clock on both edges and a
5 % derate. It reads routing violations and each corner's worst slack from the flow's reports. The
routed logic has 123 cells (1,056 um2, 18 flip-flops) in a 2,919 um2 die, and its hold slack of
0.105 ns at the fast corner is a reset-removal check. No GDS, DEF or ODB is kept.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each was caught in CI. The
faults on drawn cells are planted in their layout scripts and caught by LVS; the circuit faults
are planted in cells that stay schematics (the biquads and the replica):

| Fault | Patch | Caught by |
|---|---|---|
| Comparator pair fingers on the other input's track (layout) | tests/faults/comparator_inputs_crossed.patch | LVS of comparator (signoff/comparator.toml) |
| One-unit branch's plate on the next branch's trunk in capbank2 and capbank_rep (layout) | tests/faults/bank_plate_on_wrong_switch.patch | LVS of capbank2 (signoff/capbank.toml) |
| Bits d4 and d3 crossed at one c2 bank of the second biquad | tests/faults/c2_bits_crossed.patch | row model_agree, 6.74 to 7.11 % at the three corners |
| Input pair gate on the wrong track (layout) | tests/faults/pair_diagonal_crossed.patch | LVS of opamp_core (signoff/opamp.toml) |
| Replica reset rising with the strobe | tests/faults/reset_on_strobe_edge.patch | row logic_bench, 44,820 failures |
| Replica input resistors one segment short a side | tests/faults/replica_segment_short.patch | row nearest_code, code 14 against 13 at tt and 23 against 22 at fast_hot |
| d0 gate of one c2 bank side tied to vss | tests/faults/c2_switch_tied_off.patch | row code_steps, 0.246 LSB at the three corners |
| d0 gate of the first biquad's c1 bank tied to vss | tests/faults/c1_switch_tied_off.patch | row stopband_code_steps, 0.259, 0.262 and 0.255 LSB at tt, slow_cold and fast_hot |

Bits crossed in a c1 bank move the cutoff too little for model_agree (2.8 % for d4 and d3), since a
larger c1 lowers f0 but raises Q and the two nearly cancel at the -3 dB point. Rows code_steps and
stopband_code_steps see them: with d4 and d3 crossed at the first biquad's c1 bank, bench ac at tt
on a copy of the project read 0.316 and 4.24 LSB.

## Layout

Three blocks are drawn, each by one klayout.db script in layout/ on the shapes that
layout/primitives.py shares (MOS islands with their taps, MIM unit cells, res_high_po segments,
contacts and vias): the op-amp (layout/opamp.py), the capacitor banks (layout/capbank.py) and the
comparator (layout/comparator.py). `make gds` writes every cell to build/gds, and each block has a
configuration of kind analog with one row on it alone: signoff/opamp.toml, signoff/capbank.toml
and signoff/comparator.toml.

### Op-amp

The op-amp is drawn by one klayout.db script, layout/opamp.py, as its two leaf cells:
opamp_core (amplifier and common-mode amplifier) and opamp_sense (sense resistors and bypass
capacitors). `make gds` writes build/gds/opamp_core.gds and build/gds/opamp_sense.gds, and
`make doc/opamp_layout.png` draws both cells from them (core on the left).

![op-amp layout](doc/opamp_layout.png)

The pfet_01v8_lvt input pair is common-centroid in two rows, ABBA over BAAB, with an off dummy at
each end of each row. The halves of the tail sit beside the first row and the common-mode amplifier
beside the second. The first-stage loads, the common-mode amplifier and its loads are mirrored about
the pair's axis, and the output current sources with the bias diode fill the two rows above. The
output drivers share one source strip below the loads, between the two Miller arrays (30 unit
cap_mim_m3_1 cells each) and their straight res_high_po nulling resistors. Each sense resistor is
12 straight segments in series, below the two bypass arrays of 16 unit cells. Wiring is met2
tracks above and below each row, met1 risers to them, and met3 risers that join the rows.

`make extract` takes Magic's capacitance-only extraction of both cells (`signoff extract`) and
merges the parallel fingers and unit cells of each device into one instance with m and mult
(sundew/parallel.py), keeping every wiring capacitor. signoff/sundew.toml simulates that netlist,
and signoff checks it against the schematic and Magic's own extraction. The merge halves the CPU
time of a whole-circuit run and leaves its figures unchanged (cal at tt: 100.92 kHz on both).

From the same CI run, `signoff run signoff/opamp.toml` (kind analog, the three corners of the
locked limits) gave SIGNOFF PASS:

| Check | opamp_core | opamp_sense |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | no violation |
| LVS, Magic and netgen | 23 devices and 9 ports match | 26 devices and 4 ports match |
| Area | 12,140 um2 | 4,308 um2 |
| Extracted wiring | 1,515 fF | 79.6 fF |
| Planted fault (a pair gate on the wrong input track) | caught by LVS | |

Bench `opamp` on the extraction, from the same run (the row is the phase margin):

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Differential loop phase margin in place | at least 60 deg | 77.2 | 83.4 | 67.4 |
| GBW | | 8.41 MHz | 8.06 MHz | 8.84 MHz |
| A0 | | 64.4 dB | 66.0 dB | 62.3 dB |
| Supply current | | 32.0 uA | 31.9 uA | 32.1 uA |

### Capacitor banks

layout/capbank.py draws capbank2, capbank7, capbank14 and capbank_rep from each cell's cells per
unit. Each row of an array is one unit on one met3 bottom-plate strip, and the rows are ordered so
that every branch is mirrored about the centre row, which holds the one-unit branch: a gradient
along the rows is common to every unit and one across them cancels in every branch. A dummy cell
ends each row and a dummy row ends the array. In capbank2 and capbank_rep each row joins its
branch's met3 trunk at the side, and the switches and hold switches (the pull-ups in capbank_rep)
sit in two rows under the array. In the c1 banks, where an open plate sits on the top plate and a
closed one on sw, any capacitance between two branches' plates makes the bank non-binary: each unit
row there has its own switch and hold finger beside it, and a met3 shield on the top plate runs
between every two rows (design notes, "Capacitor banks: coupling between the c1 banks' plates").

![capacitor banks layout](doc/capbank_layout.png)

### Comparator

layout/comparator.py draws the comparator: the pfet_01v8_lvt input pair in two rows of
common-centroid fingers with dummies, the latch and reset nfets mirrored about the pair's axis, and
every wire that meets an inner node mirrored with it, so that both inner nodes see the same
coupling to each switching and supply net (design notes, "Comparator layout: inner nodes' wiring
not mirrored").

![comparator layout](doc/comparator_layout.png)

<!-- drawn blocks' checks -->

## Pins

The pins of the IP, the analog top (cells/sundew.spice) and the calibration logic
(rtl/sundew_cal.sv) together:

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input around vcm |
| outp, outn | output | differential output around vcm, for 2 pF a side |
| vcm | output | common-mode reference, vref/2, decoupled on chip |
| vref | input | 1.2 V reference |
| ibias | input | 2 uA bias current into the pin |
| clk | input | 1 MHz clock for the calibration logic |
| rst_n | input | active-low reset of the calibration logic |
| done | output | high once the code is frozen |
| vdd, vss | supply | 1.62 to 1.98 V |

rst_n must stay low for at least 20 us after vdd, vref and ibias are valid, and for at least
20 us at every recalibration. The replica op-amp, the comparator and the ramp string are powered
down after a calibration, and a shorter reset lets the first ramp be judged before they have woken.

## Operation

While rst_n is low the code is 13 and the replica sits in reset. After release and a two-stage
synchroniser, the search tries each bit from the most significant down. A trial runs a half-cycle
reset, in which the replica op-amp is a buffer and each integrating capacitor stores a threshold
tap together with the op-amp's offset, and then a ramp of four clock cycles. The rising edge that
ends the ramp strobes the comparator. The decision, the next trial code and the next reset follow
on the falling edge, so that the reset never disturbs a decision in progress. The replica holds
15.5 + D units against the filter's 16 + D, so the search ends on the nearest code. After five
trials the code is held, done rises, and the replica, comparator and ramp string are switched off.

## Running

The project needs ngspice (with d_cosim), Icarus Verilog, OpenVAF, Python 3 with the klayout
module (and matplotlib for the datasheet), Magic, netgen and KLayout (through signoff), Yosys and
OpenROAD-flow-scripts under FLOW_HOME, and the SKY130 kit under PDK_ROOT. It also needs `signoff`,
the project's sign-off command, which judges every row of the specification. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending` the verdict is
SIGNOFF OPEN.

The main job, the whole circuit calibrating itself at the typical corner:

    python3 -m pip install -r requirements.txt && make && make cal

The thd and im3 benches take a tone level in dB against the specification's, for checking how
the distortion grows (0 dB in CI):

    signoff sim signoff/sundew.toml thd --corner tt --samples 0 --at tone_db=6

The logic's testbench and reset test, and the stock flow, as signoff runs them:

    make logic
    make flow

The tests, as CI runs them (the layout, its extraction and the model, unit tests, then
`signoff run` whole on each configuration in signoff/):

    bash .ci/run

The crossings of the specification's ranges (ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at
1.98 V and -20 C, ff with high passives, ss with low passives, and tt at 1.62 V and 1.98 V) are run
outside CI. The target runs the block benches and the benches cal (with its 16 mismatch samples),
ac, nearest, stab, startup and code_edges at each case, saves each run under build/crossings, and writes
`doc/crossings.md`. The two cases with mixed passives are corners of their own in
`crossings/sundew.toml`, which includes `signoff/sundew.toml`.

    make crossings JOBS=6

The datasheet's plots and generated tables come from the run folders of `signoff run` on every
configuration in signoff/, from the crossings, and from the THD
sweep against output swing, which `make thd-sweep` runs at tt and records in doc/thd_sweep.csv:

    make thd-sweep
    make datasheet

## Run time

CPU time (user and system) of one run of each bench at tt on the extracted op-amp, measured with
`/usr/bin/time` around `signoff sim signoff/sundew.toml BENCH --corner tt --samples 0`, one bench at
a time while `make crossings` ran on six other processors. The filter benches and nearest were
timed after the code search moved to its finer grid, and the others, whose decks have not changed
since, were timed earlier in the same way:

| Bench | CPU time (s) |
|---|---|
| cal | 35.1 |
| im3 | 35.0 |
| recal | 30.2 |
| startup | 28.9 |
| nearest | 26.1 |
| thd | 17.1 |
| ac | 15.7 |
| noise | 14.6 |
| stab (codes 0 and 31) | 14.4 |

The benches of the model and the logic were timed the same way, model_mc alone and flow and logic
side by side on an otherwise idle machine, and model_agree with the filter benches above:

| Bench | CPU time (s) |
|---|---|
| model_mc (500 calibrations, 42 s of it system time starting the processes) | 127.5 |
| flow | 86.5 |
| model_agree | 29.6 |
| logic | 2.2 |

A whole `signoff run signoff/sundew.toml` runs 51 cal runs (three corners and 16 mismatch
samples at each), every other bench at three corners (im3 and model_mc at tt, logic and flow
once), and each planted fault's row again. The CI job on commit 4608870, `bash .ci/run` on a clean
clone with an empty HOME, timed by `/usr/bin/time`, took 398 s of wall time and 2,464 s of CPU time
(user 2,351 s and system 113 s) on this machine, which offers 8 processors to the run. Against the
job before it, on commit ec1aaf1, that job added the two rows on bench nearest's residual and on
the code steps in the stopband, which read figures that benches nearest and ac already made, and
the planted fault c1_switch_tied_off, which runs ac again at three corners (about 47 s by the times
above). The job on ec1aaf1 took 424 s and 2,558 s, and the one on 3ca5ccc, with the same benches,
450 s and 2,811 s, so the CPU time of one job spreads by about 250 s on this machine and the
added fault is inside that spread. `make crossings JOBS=6` took 15 minutes of wall time.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: opamp (parent), opamp_core, opamp_sense, capbank2, capbank7, capbank14, capbank_rep, biquad1, biquad2, filter, replica, comparator, refdiv, bias, holdbuf, drivers, sundew |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and bench scripts |
| sundew/ | measurements (cutoff, passband shape, THD, IM3, integrated noise), the merge of parallel devices, the netlist guard, the flow's report readers, the crossings report, the THD sweep and the datasheet generator |
| layout/ | one klayout.db script a drawn block (opamp.py, capbank.py, comparator.py), the primitives that they share and the layout plot |
| signoff/ | sign-off configurations (sundew.toml, and opamp.toml, capbank.toml and comparator.toml for the drawn blocks), the locked limits and the pending list |
| crossings/ | configuration of the crossings, with the corners of mixed passives |
| model/ | Verilog-A model, its wiring as the cells, its fit (fit.py) and its runs (sim.py) |
| flow/ | OpenROAD-flow-scripts configuration of the calibration logic |
| tests/ | unit tests, test inputs (tests/cases/), the logic's testbench and reset test (tests/rtl/), and planted faults (tests/faults/) |
| doc/ | datasheet and its plots, design review, design notes, the crossings report, the THD sweep and the layout plots |
