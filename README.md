# Sundew-Tune

Sundew-Tune is a self-calibrating channel-select lowpass for the I path of a zero-IF sensor-node
receiver, on SKY130 with 1.8 V devices. It is a fully differential fourth-order Butterworth filter
with a 100 kHz cutoff and 12 dB of gain, built from two multiple-feedback biquads. Every filter
capacitor is a fixed part of 16 units in parallel with a binary array of 1 to 16 units, and one
5-bit word sets all of them. At start-up a replica integrator, a latched comparator and a
successive-approximation search set that word, so that the cutoff lands within 6 % of 100 kHz at
every corner. The whole IP draws under 180 uA after calibration. Besides this one-shot calibration,
a tracking mode repeats the search in the background and moves the filter's code one step at a time
as the die's temperature moves, and a manual mode takes the code from pins.

```
 inp,inn ──►[biquad1 Q=0.541 K=4]──►[biquad2 Q=1.307 K=1]──► outp,outn   (2 pF a side)
                  ▲ d, n[4:0], hold       ▲ d, n[4:0], hold
 ibias ──►[bias]──► ib_f1, ib_f2, ib_rep, ib_cmp, ib_hold          ┌─────────────────┐◄── clk 1 MHz
 vref ───►[refdiv]──► vcm ──►[holdbuf]──► hold (open c2 plates)     │ sundew_cal      │◄── rst_n
                      ramp taps rin±, threshold taps th±            │ (SystemVerilog  │◄── track, period[1:0]
                        │                                           │  search, modes) │◄── manual, code_in[4:0]
                        ▼                                           │                 │◄── hold
 [replica integrator, 15.5 + D units]──► rep_out± ──►[comparator]──►│                 │──► done
 d, n[4:0] (fcode), rd[4:0] (rcode), rst, clk, en ◄──[drivers]◄─────┴─────────────────┘
```

## Results

The figures below come from the CI run on commit 325c4ba, `bash .ci/run` on a clean clone, which makes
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
| Cutoff after calibration | 94 to 106 kHz | 98.49 | 99.76 | 98.60 | cal |
| Cutoff, 16 mismatch samples | 94 to 106 kHz | 98.36 to 102.24 | 99.61 to 99.91 | 98.47 to 101.53 | cal |
| Code found by calibration | | 12 | 6 | 20 | cal |
| Calibration's code less the filter's nearest code | 0 codes | 0 | 0 | 0 | nearest |
| Calibration residual on the transistors | -0.5 to 0.5 LSB | -0.026 | -0.049 | -0.012 | nearest |
| Code frozen after reset release | at most 40 us | 26.50 | 26.50 | 26.50 | cal |
| Supply current after calibration | at most 180 uA | 71.8 | | | cal |
| Gain at 10 kHz | 11 to 13 dB | 12.00 | 12.01 | 11.99 | ac |
| Attenuation at 1 MHz | at least 40 dB | 81.0 | 80.8 | 80.7 | ac |
| Worst code step against one unit, 32 codes, at -3 dB | at most 0.05 LSB | 0.0110 | 0.0082 | 0.0135 | ac |
| Worst code step against one unit, 32 codes, at 1 MHz | at most 0.05 LSB | 0.0111 | 0.0103 | 0.0132 | ac |
| Passband deviation from the ideal Butterworth at the measured cutoff | at most 0.1 dB | 0.0155 | 0.0239 | 0.0430 | ac |
| Input-referred noise, 1 to 100 kHz | at most 150 uVrms | 68.3 | 64.1 | 72.2 | noise |
| Input-referred noise held (project row) | at most 80 uVrms | 68.3 | 64.1 | 72.2 | noise |
| Both op-amps' share of the output noise power | at most 20 % | 17.4 | | | noise |
| THD, 20 kHz, 0.6 Vpp differential out | at most -55 dB | -108.0 | -109.8 | -104.0 | thd |
| IM3, 400 and 750 kHz tones (stretch) | at most -60 dBc | -136.1 | | | im3 |
| Lowest phase margin, biquad1 DM / CM | at least 55 deg | 99.4 / 72.8 | 76.0 / 76.4 | 96.5 / 67.6 | stab |
| Lowest phase margin, biquad2 DM / CM | at least 55 deg | 78.7 / 69.1 | 82.1 / 73.2 | 71.5 / 63.2 | stab |
| Lowest phase margin, replica DM / CM | at least 55 deg | 71.1 / 68.8 | 74.5 / 73.1 | 61.8 / 62.7 | stab |
| Lowest phase margin, hold buffer of the open c2 plates | at least 55 deg | 89.9 | 89.9 | 90.1 | stab |
| Output common modes, vcm and the hold node settled after the supply ramp | at most 20 us | 10.38 | 11.02 | 9.86 | startup |
| Gate voltage both switches of a branch share in a code step, under the channel | at least 0 V | 0.477 | 0.546 | 0.430 | code_edges |
| Code change on recalibration after a 20 us reset | 0 codes | 0 | 0 | 0 | recal |
| Code frozen after the second reset release | at most 40 us | 26.50 | 26.50 | 26.50 | recal |
| Filter code change through a background search, tracking | 0 codes | 0 | 0 | 0 | track |
| THD over the tone period that holds a background search and its wake-up | at most -55 dB | -83.1 | -81.2 | -83.7 | track |
| Steepest slope of a held code's cutoff over temperature | at most 0.0616 %/K | 0.0568 | 0.0568 | 0.0569 | drift |
| Largest deviation after a one-code step under a 20 kHz tone, manual mode (unmet) | at most 8.14 mV | 29.24 | 36.19 | 22.95 | code_step |
| Model against transistors, cutoff at equal code | at most 3 % | 0.88 | 0.75 | 1.05 | model_agree |
| Model calibration residual | -0.5 to 0.5 LSB | +0.08 | -0.05 | +0.25 | model_agree |
| Model cutoff over 500 draws (stretch) | within 6 % | 2.49 | | | model_mc |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown logic outputs after reset, Icarus | 0 | 0 | | | logic |
| Routing violations, stock flow | 0 | 0 | | | flow |
| Setup slack, slow corner, 5 % derate | at least 0 ns | 294.13 | | | flow |
| Hold slack, fast corner, 5 % derate | at least 0 ns | 0.204 | | | flow |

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
own, beside the specification's row at tt. At tt two samples of 16 rounded to code 11 (102.06 and
102.15 kHz) and at fast_hot five rounded to code 19, since the filter's 100 kHz lies at code 19.495
there, on the rounding boundary; at slow_cold every sample kept the nominal code.

The THD and IM3 figures are the circuit's own distortion and not a limit of the transient's
accuracy. With the tones 6 dB larger, HD3 rose by 13.9 dB and IM3 by 11.9 dB against the tone, as
third-order products do, and a run with a five times smaller step and reltol of 1e-5 moved neither
figure by more than 0.12 dB (see the design notes). Those runs were made on the op-amp's schematic
at tt. HD3 sets the THD figure at every corner.

The code is held after calibration, and res_high_po drifts about +514 ppm/K in the kit's models
while cap_mim_m3_1 has no temperature term, so a held code's cutoff falls as the die warms. Bench
drift calibrates the whole circuit at -20 C and at 85 C and takes the filter's cutoff at each held
code at -20, 27 and 85 C. The steepest slope, from 27 to 85 C, is -0.0567 % of the cutoff at 27 C
a kelvin at the three corners, and the code calibrated at -20 C gives 93.48 kHz at 85 C at
fast_hot. Row held_code_drift holds the slope's size to 0.0616 %/K, the drift that the
datasheet's recalibration rule for the one-shot mode assumes (recalibrate whenever the die has
moved more than 50 K from the temperature of the last calibration), as the design notes derive in
"Held code over temperature". In tracking mode the code follows the die instead. Bench track runs
the whole circuit tracking at the shortest period under the 20 kHz tone of the THD row: its first
background search leaves the code unchanged and gives the first search's result at the three
corners, and the THD over the tone period that holds the search and its wake-up is -79.0, -74.5
and -79.4 dB.

Bench code_step steps the code by one in manual mode under the same tone and measures the output
against the steady response at the new code. The step from the calibrated code to the next reads
5.71, 7.16 and 4.43 mV and settles within 3 mV in 1.64, 1.83 and 1.41 us, since the c1 banks'
gate lines are balanced and no longer kick the inner nodes. The carry from 15 to 16 and back does
not meet the row's 8.14 mV: 24.94 and 29.26 mV at tt, 30.59 and 36.21 mV at slow_cold, 19.81 and
22.95 mV at fast_hot, because the c1 branches that close arrive without charge and take half of
the inner nodes' swing. Of three recorded attempts, a thermometer code in the c1 banks met the row
on schematic banks (5.72 and 5.99 mV at the carry) but made the whole circuit several times slower
than the CI budget allows, so row code_step stands unmet in `signoff/pending` and
signoff/sundew.toml ends in SIGNOFF OPEN (design notes, "Code step under a tone").

The same benches and every block's shortest bench, bench noise among them, were run at the
crossings of the supply, temperature, process and passive ranges, on the drawn cells' extraction
(`make crossings` on 1890dab, the op-amp with fixed first-stage loads), and `doc/crossings.md`
gives every figure. Every row but code_step held there, with cutoffs from 96.95 to 102.26 kHz over
codes 3 to 25, calibration on the filter's nearest code at every case, the lowest loop margin 59.9
degrees, noise from 56.6 to 80.3 uVrms and the THD over a background search at worst -73.4 dB;
code_step read 20.8 to 38.2 mV. At ff, 1.62 V and 85 C with high passives bench code_step stopped
with an error and was not measured, because the op-amp's outputs leave vss later after the supply
ramp and the start-up residual exceeded the bench's check on its reference window (design notes,
"Start-up with fixed loads"); the case stands in `signoff/pending`. The op-amp's GBW falls to
about 6.5 MHz at 85 C with slow devices or high passives, under the 8 MHz of the plan's budget,
while its margin and every row still hold.
Every row of the specification is met, the three configurations of the drawn blocks end in
SIGNOFF PASS, and signoff/sundew.toml in SIGNOFF OPEN with code_step as its one open row.
`signoff/pending`, which CI prints, lists what is not met: row code_step, and the CI's CPU time
(Run time, below).

![code steps under a tone](doc/code_step.png)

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
| Model against transistors, worst of codes 5, 10, 19, 28 and the code nearest 100 kHz | -0.92 % | -0.78 % | -1.07 % |
| Code nearest 100 kHz, model and transistors | 11 and 12 | 6 and 6 | 19 and 20 |
| Calibration residual (replica decision against the filter's ideal code) | +0.10 LSB | -0.04 LSB | +0.26 LSB |
| Op-amp A0 / GBW | 64.4 dB / 8.41 MHz | 66.0 dB / 8.06 MHz | 62.3 dB / 8.83 MHz |
| Offset sigma, comparator / replica op-amp | 0.70 / 1.46 mV | 0.71 / 1.43 mV | 0.72 / 1.48 mV |

The model reads 0.3 to 1.1 % low at every code, mostly because its op-amp has one pole; the model's
filter and the transistors' round to different codes at tt and fast_hot, where the code at 100 kHz
lies near a rounding boundary (11.41 and 11.58 at tt, 19.16 and 19.50 at fast_hot), and each
model's own calibration lands on its own filter's code. model_mc
runs the whole calibration on the model, one short ngspice process a draw with the RTL through
d_cosim, for 500 fixed-seed draws of R and C (each uniform within 20 %) with comparator and
replica op-amp offsets. It then takes each draw's cutoff from an ac run of the model at the code
found. Over the 500 draws the codes spread from 3 to 25 and the cutoff from 97.38 to 102.42 kHz,
at most 2.62 % from 100 kHz.

## Calibration logic

rtl/sundew_cal.sv is checked by a self-checking testbench, tests/rtl/cal_bench.sv, around a
behavioural replica and comparator (tests/rtl/replica_comparator.sv) that keep a trial when
15.5 + code < 16 + D* plus the comparator's offset, which can also be drawn afresh for every trial
from a fixed seed. In one-shot mode it runs D* = 13.3 and 13.7 (codes 13 and 14), a sweep of D*
from -1.47 to 32.53 in steps of 1/16 LSB with offsets of either sign, and a reset in each of 60
half-cycles of a calibration, shorter and longer than a trial. It checks the code, done, cal_en,
the freeze time of 27 rising edges, the code and replica reset during reset, the 4 us ramp, and
that rep_rst rises only on falling clock edges and never on a strobe edge.

In the tracking and manual modes the bench judges the outputs after every falling edge, with its
own copy of the logic's two-flop synchronisers. The state that done and cal_en show must follow
manual and track, and done rises only at the end of a full first search, whose result reaches
fcode at once. In manual mode fcode takes only a word that two samples agree on. In the held state
fcode moves only by one step toward the background searches' result, after four in a row on the
same side and with hold low, and a move that falls due must be made. Every search's first ramp
must come at least 20 us after cal_en rose, or from the start of a shorter reset. The cases are
the following:

| Case | Result |
|---|---|
| Background period, three searches at 64, 1,024 and 32,768 cycles, two at 1,048,576 | exactly one period apart, the first ramp 21.5 us after cal_en |
| Moves, hold released in the held state, around a background wake-up and during a search, a move cancelled by a search at the code, votes cleared by track or split between sides | every move one step, after a search and with hold low |
| The period setting changed between 64 and 1,024 cycles at 16 phases through a search and the held state | every wake-up at least 20 us; none stretched (the longest 21.5 us) |
| D* = 13.5 with an offset within 0.25 LSB drawn every trial, 400 searches at 64 cycles | 20 moves (results 205 times 13, 195 times 14), bound 26 |
| D* drifting from 12.81 to 15.19 and back, one search per 1/40 LSB | fcode 13 to 15 and back, each move after the fourth search past the boundary |
| Manual words, skewed changes through 11111 and 00000, a word that changes every cycle | no skewed or moving word reaches fcode |
| Manual to one-shot and to tracking, code_in 3 and D* 27.2 | code 27 applied with done |
| A reset, a reset with manual high, manual, or track, at every half cycle of every state | 1,400 cases, each reset followed by a first search |

The bound on the boundary comes from the rule. Each search there ends on 13 or 14 like a fair
coin, and a move needs four in a row away from the code, which gives 400 / 30 = 13.3 moves with a
deviation of 3.3. The bound of 26 lies four deviations above, while a rule without hysteresis
would move the code after half the searches, about 200 times. A wake-up counts its own 20 cycles,
so a period setting changed during one neither stretches nor shortens it.

tests/rtl/reset_bench.sv starts two copies of the logic from unknown registers and inputs, one
reset with its mode pins low and one with manual and track high, which then leaves manual mode,
calibrates and makes a background search. It counts every x or z output bit after reset. Its clock
starts with the reset, because Icarus takes an if on an unknown rst_n as released (design notes,
"Reset test: a clock before the reset"). Bench `logic` runs both in Icarus.

Bench `flow` runs the stock OpenROAD flow (flow/config.mk, flow/constraint.sdc) on sundew_cal for
sky130hd, repairing at a slow corner (ss, 1.60 V, -40 C, slower than ss at 100 C for these cells)
and a fast corner (ff, 1.95 V, -40 C, the kit's fastest), with a 1 MHz clock on both edges and a
5 % derate. The mode pins and the manual word, like rst_n, are asynchronous and only reach two-flop
synchronisers, so they are timed from the falling edge as rst_n is. The flow reads routing
violations and each corner's worst slack from its reports. In the CI run on 30a3a67 the routed
logic has 600 cells (4,856 um2 of cells) in a 14,062 um2 die, with no routing violation, a setup
slack of 294.13 ns at the slow corner and a hold slack of 0.204 ns at the fast corner.
No GDS, DEF or ODB is kept.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each was caught in the CI
run on 30a3a67. The faults on drawn cells are planted in their layout scripts and caught by
LVS; the circuit faults are planted in cells that stay schematics (the biquads and the replica):

| Fault | Patch | Caught by |
|---|---|---|
| Comparator pair fingers on the other input's track (layout) | tests/faults/comparator_inputs_crossed.patch | LVS of comparator (signoff/comparator.toml) |
| One-unit branch's plate on the next branch's trunk in capbank2 and capbank_rep (layout) | tests/faults/bank_plate_on_wrong_switch.patch | LVS of capbank2 (signoff/capbank.toml) |
| Bits d4 and d3 crossed at one c2 bank of the second biquad | tests/faults/c2_bits_crossed.patch | row model_agree, 6.72 to 7.15 % at the three corners |
| Input pair gate on the wrong track (layout) | tests/faults/pair_diagonal_crossed.patch | LVS of opamp_core (signoff/opamp.toml) |
| Replica reset rising with the strobe | tests/faults/reset_on_strobe_edge.patch | row logic_bench, 91,977 failures |
| Filter code taken at the end of a background search | tests/faults/background_code_at_once.patch | row logic_bench, 243 failures |
| Replica input resistors one group of four segments short a side | tests/faults/replica_segment_short.patch | row nearest_code, one code above the filter's nearest at the three corners |
| d0 gate of one c2 bank side tied to vss | tests/faults/c2_switch_tied_off.patch | row code_steps, 0.250 to 0.253 LSB at the three corners |
| d0 gate of the first biquad's c1 bank tied to vss | tests/faults/c1_switch_tied_off.patch | row stopband_code_steps, 0.257 to 0.262 LSB at the three corners |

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
beside the second, with the feed of the loads' bias and its release at that row's ends. The
first-stage loads (w = 1.5, l = 20) are a cross-coupled quad over two rows, AB over BA, with their
bias diode beside the lower row, and the common-mode correction and the common-mode amplifier's
diodes are mirrored about the pair's axis in the row above them. The output current sources with
the bias diode fill the two rows at the top. The output drivers share one source strip below the
loads, between the two Miller arrays (30 unit
cap_mim_m3_1 cells each) and their straight res_high_po nulling resistors. Each sense resistor is
12 straight segments in series, below the two bypass arrays of 16 unit cells. Wiring is met2
tracks above and below each row, met1 risers to them, and met3 risers that join the rows.

`make extract` takes Magic's capacitance-only extraction of every drawn cell (`signoff extract`
on each block's configuration) and merges the parallel fingers and unit cells of each device into
one instance with m and mult (sundew/parallel.py), keeping every wiring capacitor. signoff/sundew.toml simulates that netlist,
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
Each bit's two gate lines run side by side behind a vss line, so that a code edge puts no charge
on sw or top (design notes, "Code step under a tone: gate lines beside the c1 banks' sw node").

![capacitor banks layout](doc/capbank_layout.png)

### Comparator

layout/comparator.py draws the comparator: the pfet_01v8_lvt input pair in two rows of
common-centroid fingers with dummies, the latch and reset nfets mirrored about the pair's axis, and
every wire that meets an inner node mirrored with it, so that both inner nodes see the same
coupling to each switching and supply net (design notes, "Comparator layout: inner nodes' wiring
not mirrored").

![comparator layout](doc/comparator_layout.png)

From the same CI run, each drawn block's own configuration (kind analog, the three corners of
the locked limits) gave SIGNOFF PASS:

| Block | Cell | Area (um2) | DRC (KLayout deck and Magic) | LVS (Magic and netgen) | Extracted wiring | Row on the extraction, tt / slow_cold / fast_hot |
|---|---|---|---|---|---|---|
| Capacitor banks | capbank2 | 8,828 | no violation | 16 devices and 14 ports match | 501 fF | bank_code_steps, worst of the four banks: 0.0079 / 0.0068 / 0.0092 LSB, at most 0.014 |
| | capbank7 | 18,342 | no violation | 94 devices and 13 ports match | 1,607 fF | (capbank7 sets it) |
| | capbank14 | 29,231 | no violation | 94 devices and 13 ports match | 2,527 fF | |
| | capbank_rep | 9,866 | no violation | 16 devices and 9 ports match | 504 fF | |
| Comparator | comparator | 3,069 | no violation | 22 devices and 7 ports match | 496 fF | trip_point: +0.013 / +0.009 / +0.011 mV, within -1.0 to +1.0; sigma over 16 samples at tt 0.80 mV (stretch) |

The banks' total is 102,600 um2 (capbank2 four times and capbank_rep twice), against 29,200 um2
that the earlier estimate gave their MIM cells at the op-amp's unit pitch: the row pitch of 5.0 and
6.55 um (1.34 um of met3 from another plate's MIM, and the c1 banks' shields), the dummy ring, the
trunks and the switch rows take the rest. Stacking a cap_mim_m3_2 over each unit would halve the
arrays and is not done. With the drawn cells' areas and the estimate of the rest (doc/datasheet.md,
Area), the I path's core covers about 0.186 mm2 without the calibration logic, against the plan's
0.1 mm2. The comparator's decision at 1 mV takes 39.4, 45.7 and 37.7 ns on the
extraction, its supply 12.3, 12.0 and 13.2 uA, and the kickback through 1 kOhm 14.7, 10.3 and
18.5 mV at tt, slow_cold and fast_hot.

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
| done | output | high while the filter holds a searched code |
| track | input | tracking mode: a background search every 2^N cycles |
| period[1:0] | input | background period, N = 6, 10, 15 or 20 |
| manual | input | manual mode: the filter's code from code_in |
| code_in[4:0] | input | filter code in manual mode |
| hold | input | defers a move of the filter's code in tracking while high |
| vdd, vss | supply | 1.62 to 1.98 V |

rst_n must stay low for at least 20 us after vdd, vref and ibias are valid, and for at least
20 us at every recalibration. The replica op-amp, the comparator and the ramp string are powered
down after a calibration, and a shorter reset lets the first ramp be judged before they have woken.
The mode pins, hold and code_in are asynchronous and pass through two-stage synchronisers.

Between the logic and the analog top (cells/sundew.spice) run the filter's code fcode[4:0], the
replica's code rcode[4:0], rep_rst, cmp_clk, cal_en and cmp_q. The drivers (cells/drivers.spice)
make each filter bit and its complement in a non-overlapping pair of buffers for the filter's six
banks, and buffer the replica's bits for its two.

## Operation

While rst_n is low the code is 13 and the replica sits in reset. After release and a two-stage
synchroniser, the search tries each bit from the most significant down. A trial runs a half-cycle
reset, in which the replica op-amp is a buffer and each integrating capacitor stores a threshold
tap together with the op-amp's offset, and then a ramp of four clock cycles. The rising edge that
ends the ramp strobes the comparator. The decision, the next trial code and the next reset follow
on the falling edge, so that the reset never disturbs a decision in progress. The replica holds
15.5 + D units against the filter's 16 + D, so the search ends on the nearest code. After five
trials the code is held, done rises, and the replica, comparator and ramp string are switched off.
The search's trial codes go to the replica alone, on its own bus, and the filter takes the result
at the end.

| Mode | Pins | Behaviour |
|---|---|---|
| One-shot (default) | track = 0, manual = 0 | a search after rst_n rises, then the code is held and the replica, comparator and ramp string are off |
| Tracking | track = 1 | after the first search, a background search every 2^N cycles, the filter keeping its code; then at most one step toward the result |
| Manual | manual = 1 | the filter's code from code_in, no search, replica, comparator and ramp string off |

In tracking, cal_en rises 20 cycles before a background search starts, so the replica, comparator
and ramp string have woken for 21.5 us when its first ramp starts, and a search takes 46 cycles
with its wake-up. The filter's code moves one step toward the search's result only after four
searches in a row have given results on the same side of it, never during a search and never
while hold is high; a search that gives the held code cancels a move that waits for hold to fall.
In manual mode a code_in word reaches the filter when two consecutive samples of the synchroniser
agree, so a skewed word (bits changing a few ns apart) never does. When manual falls, a wake-up of
20 cycles and a first search follow, and its code is applied at once. Every specification row is
judged in the one-shot mode.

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
ac, nearest, stab, startup, code_edges, track and code_step at each case, saves each run under
build/crossings, and writes `doc/crossings.md`. The two cases with mixed passives are corners of their own in
`crossings/sundew.toml`, which includes `signoff/sundew.toml`.

    make crossings JOBS=6

The datasheet's plots and generated tables come from the run folders of `signoff run` on every
configuration in signoff/, from the crossings, and from the THD
sweep against output swing, which `make thd-sweep` runs at tt and records in doc/thd_sweep.csv:

    make thd-sweep
    make datasheet

## Run time

CPU time (user and system) of one run of each bench at tt, measured with `/usr/bin/time` around
`signoff sim signoff/sundew.toml BENCH --corner tt --samples 0`, two benches at a time while
`make crossings` ran its cal cases on six other processors, on commit e60df46. CPU time grows with
the load on this machine: cal took 38 to 46 s with three runs side by side and 72 s here. Benches
startup and code_edges were timed on a932b72, four runs side by side, after their longest time step
grew (design notes, "Whole-circuit runs slowed by the drawn banks"). The benches of the modes were
timed as they were built, with up to five other runs on the machine: drift on c2fdf02, track on
01907be, code_step on b56a0a4, logic on 0d002c9 and flow on 4956176:

| Bench | CPU time (s) |
|---|---|
| model_mc (500 calibrations, 49 s of it system time starting the processes) | 161.3 |
| im3 | 91.5 |
| cal | 74.3 |
| model_agree | 64.8 |
| recal | 61.4 |
| nearest | 61.2 |
| flow (the stock OpenROAD flow, two threads) | 201.3 |
| code_step (the filter's code search and three whole-circuit runs of 146 to 196 us) | 149.3 |
| drift (two calibrations, six ac sweeps) | 60.9 |
| track (one whole-circuit run of 150 us) | 54.2 |
| logic (bench and reset test in Icarus) | 34.4 |
| thd | 45.4 |
| startup | 30.3 |
| noise | 29.2 |
| ac | 29.2 |
| stab (codes 0 and 31) | 27.7 |
| replica | 17.3 |
| code_edges | 16.3 |
| comparator | 9.1 |
| opamp_cm | 9.1 |
| capbank | 8.7 |
| opamp | 4.3 |
| refdiv, bias | 1.6 each |

Bench code_step took 134.1 and 138.7 s at slow_cold and fast_hot on b56a0a4.

A whole `signoff run signoff/sundew.toml` runs 51 cal runs (three corners and 16 mismatch
samples at each), every other bench at three corners (im3 and model_mc at tt, logic and flow
once), and each planted fault's row again; the three configurations of the drawn blocks add their
DRC, LVS and extraction, bench comparator's 16 mismatch samples, and their faults. The CI job on
commit 30a3a67, `bash .ci/run` on a clean clone with an empty HOME, timed by `/usr/bin/time`, took
669 s of wall time and 4,241 s of CPU time (user 4,092 s and system 149 s) on this machine, which
offers 8 processors to the run: 70.7 CPU-minutes, under the 75 aimed at. The job on 5b01685, whose
figures are the same (its values.csv is identical) and whose only change is a task in the logic's
testbench, took 597 s and 3,703 s (user 3,562 s, system 141 s), 61.7 CPU-minutes. The spread
between the two, 15 %, is more than the room left under 75 by the slower one, so the budget stays
listed in `signoff/pending`. Benches
track, drift and code_step and the larger logic added 8 to 15 CPU-minutes to those jobs.
On commit 325c4ba, after the op-amp's first stage was redrawn and bench noise gained its
per-device breakdown, a clean-clone CI job and one on b779507, run side by side on another
8-processor machine of this kind, took 8,024 s and 7,575 s of CPU time (133.7 and 126.2
CPU-minutes, 2,087 and 1,979 s of wall time): 5.9 % more. Bench noise took 31 s of CPU at tt
against 22 s. `make crossings JOBS=6` took about 31 minutes of wall time, most of it bench code_step's seven
cases one after another and the cal cases with their mismatch samples.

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
