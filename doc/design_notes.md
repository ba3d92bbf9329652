# Design notes

Each note gives a failure met while the first cut was brought up, its cause and its fix. Figures
are from the schematic at tt unless a corner is named.

## Replica code one step above the filter's

With 92 resistor segments a side, calibration at tt settled on code 14 and gave 97.7 kHz, while
the filter alone is nearest 100 kHz at code 13 (bench `ac`). The replica's time constant was 1.1 %
short of the value that places its threshold crossing at the filter's nominal code. One segment
more a side (93) moved it by that amount, and `cal` at tt now finds code 13 and 101.0 kHz.

## Distortion from floating bottom plates at fast_hot

THD at 20 kHz was -75.6 dB at tt and -69.5 dB at fast_hot, but -107.7 dB at slow_cold. The open
branches of the C2 banks left their bottom plates floating. Coupled through the MIM cell, a bottom
plate followed the op-amp output down to about -17 mV, where the open switch began to conduct and
clamped it on every negative peak. The charge it passed went into the virtual ground. Leakage at
85 C sets how hard the clamp acts, so the slow, cold corner hid it. A long pfet (0.42/1 um) now
holds each open bottom plate at vdd in capbank2 and capbank_rep, and THD at fast_hot is -106.4 dB.
The open branches then load the op-amp outputs, which cost 4 degrees of common-mode margin in the
second biquad at code 0 (60.7 degrees at fast_hot). The C1 banks sit between inner nodes that swing
by under 20 mV and keep their floating plates.

That note was wrong on the C1 banks and left a code step under signal unsafe; see "Open plates
held for a code step under signal", which replaced the pull-ups.

## Comparator kickback with a clocked tail

The first comparator switched its tail with the clock, as a textbook StrongARM does. Each clock edge
pulled the pair's channel charge from the inputs and kicked the replica outputs by up to 177 mV,
a large part of the 0.7 V ramp. The tail now runs continuously from the bias tree (10 uA), and
the latch is released and reset by weak nfets on the inner nodes. A fast reset of the winning node
still kicked the inputs by over 150 mV, so the reset devices are 0.42/1 um. The comparator keeps
the StrongARM's pfet pair and regenerative nfet latch, and is cut off with the replica after
calibration through its bias input. A tail clocked at its gate with a slow edge was tried later
("Comparator: a StrongARM tail with a shaped edge").

## Comparator: a StrongARM tail with a shaped edge

The specification names a StrongARM comparator, so the tail was tried clocked again, at its gate:
while clk is low a pfet holds the gate at vdd, and while it is high a weak nfet (0.42 by 1 um)
joins it to the bias line, whose 2 uA diode lets it down in about 100 ns. The pair and the tail
turn on slowly, and the kick stays that of the latch and its weak reset. Schematic, tt, bench
comparator through its 1 kOhm sources, 16 mismatch draws (seeds 1 to 16) of each cell:

| Cell | Kickback (dm) | Trip sigma | Trip mean | Decision at 0.1 mV | Supply |
|---|---|---|---|---|---|
| continuous tail | 15.5 mV | 0.76 mV | +0.16 mV | 24 ns | 12.0 uA |
| clocked tail gate | 15.3 mV | 0.82 mV | -0.11 mV | 139 ns | 6.4 uA |

A fast reset (1 by 0.15 um) kicked 163 mV common-mode with the clocked tail as well. On the
bench the two cells are alike, but in the whole circuit (signoff sim of signoff/sundew.toml, cal
and nearest at tt, schematic) the clocked tail calibrated to code 15 and 94.49 kHz against the
nearest code 13 (code error 2), where the continuous tail gives code 13 and 100.91 kHz. The
slow turn-on delays the decision by over 100 ns, while the replica's outputs still move, so the
cell keeps the continuous tail. The 1 kOhm sources do not show this: they hold still.

## Comparator layout: risers over one inner node

The first extracted comparator never decided for inp at 1 mV. The clock's met3 risers crossed one
inner node's tracks only (clk to inner_m 1.38 fF against 0.17 fF), and the clock edge kicked that
side. With the clock, clock_bar, ib and tail-gate risers outside the rows (the tail then clocked) the trip point was
+0.92 mV; the first pair row put inner_m beside the tail's track, which moves by 0.6 V at the
edge (12.2 against 10.8 fF). The second pair row now takes the two sides' tracks in the other
order. With the continuous tail the extracted trip point is +0.66, +0.55 and +0.81 mV at tt,
slow_cold and fast_hot, and its sigma over 16 samples at tt 0.39 mV (signoff run of
signoff/comparator.toml on 6b7868e with the bench's decision times made safe). The rest is in the
lower rows (vdd 5.45 against 4.59 fF, clock_bar 0.96 against 0.64 fF to inner_p and inner_m). The
0.1 mV decisions of the bench go the offset's way and print a decision time of 1e9 ns, which marks
no edge.

## Comparator layout: inner nodes' wiring not mirrored

The pair was common-centroid, but the wiring around it was not. In the lower row the latch's gates
and the set and clear switches put inner_p's gate track one track further from the row than
inner_m's, with the clock_bar track between them and reaching further on inner_p's side; the vdd
riser ran on inner_p's side of the axis; the tail's riser started above the lower pair row, so it
ran over the upper row's middle strip (inner_m) alone; the input risers covered the lower row
alone; and the pair's well ended under the upper row's inner_p track. The trip point is more
sensitive to this than the sizes suggest: at tt, 0.32 fF more clock_bar on inner_p alone was
0.53 mV, and plain load 0.5 to 0.65 mV a fF (ngspice on the bench's tt deck, one capacitor added
to the extracted netlist of 127b2ce).

Now each inner node's gates lie on the side of its set or clear switch and its drains on the
other, so the two share one gate track and one strip track in the lower row, each on its own side;
each rises on met3 from the two tracks apart (at -1 and +3 um for inner_p, mirrored for inner_m),
up to the same height. vdd rises on both sides, the clock_bar track passes both inner tracks, a vdd
track below the logic's row gives the upper pair row's top inner track the neighbour that the
lower row's has, every riser within the pair's width covers both pair rows, and the pair's well
reaches past the upper row's strip tracks. Extracted wiring to inner_p against inner_m, in fF:

| Net | 127b2ce | 8d41a5f |
|---|---|---|
| vdd | 5.45 / 4.59 | 9.92 / 9.92 |
| clock_bar | 0.97 / 0.64 | 0.66 / 0.66 |
| tail | 11.46 / 12.16 | 15.08 / 15.07 |
| own side's input (inn / inp) | 9.01 / 9.51 | 14.61 / 14.60 |
| other side's input | 3.75 / 3.75 | 6.59 / 6.60 |
| other side's state node (state / state_bar) | 0.58 / 0.24 | 0.42 / 0.42 |
| own side's state node | 1.14 / 1.11 | 0.36 / 0.35 |
| vss | 2.85 / 2.83 | 2.60 / 2.61 |
| all wiring | 39.30 / 38.92 | 53.92 / 53.91 |

The trip point on the extraction went from +0.66, +0.55 and +0.81 mV to +0.013, +0.009 and
+0.011 mV at tt, slow_cold and fast_hot, and the 0.1 mV decisions now go the input's way at all
three corners (44.9, 50.8 and 44.0 ns). The added wiring slows the 1 mV decision at tt from 35.4 to
39.4 ns; kickback is 14.7 mV (14.8). The cell is 3069 um2 (3092). The sigma over 16 samples at tt
reads 0.80 mV (0.39 mV before): the extraction lists its devices in another order, so each sample
draws for other devices; the pair alone is estimated at 0.77 mV. The SR latch's state nodes are
not mirrored (clock_bar 1.80 against 0.37 fF to state_bar and state); they move after the decision
and do not show in the trip point. With the merged extraction the whole circuit at tt calibrates
to code 12, the nearest code, at 98.5 kHz, residual +0.088 LSB (`signoff sim signoff/sundew.toml
nearest --corner tt`). Figures: signoff run of signoff/comparator.toml on 8d41a5f;
doc/comparator_layout.png from `$PYTHON_EXE layout/plot.py doc/comparator_layout.png
build/gds/comparator.gds` on 8d41a5f.

## Comparator trip-point limit

At tt one code moves the replica's outputs at the strobe by 12.3 mV, so the residual row's
±0.5 LSB is ±6.15 mV there. The residuals measured without the comparator are +0.070, +0.050 and
+0.097 LSB at tt, slow_cold and fast_hot, which leaves 0.40 LSB (4.96 mV at tt); a systematic trip
point of +7 mV would move a die one code with every row still met. The row trip_point allows
±1.0 mV, 0.081 LSB at tt, 16 % of the half-LSB, and leaves the other 84 % to the residual and to
the random offset (3 sigma of 0.8 mV is 0.20 LSB). The sigma over 16 samples is printed beside it
(trip_point_sigma, stretch).

## Threshold switches nearly open at slow_cold

The transmission gates that place the replica plates on the threshold taps pass about 0.8 V.
With regular-threshold pfets the gate was left near its dead zone at ss, 1.62 V, -20 C, above
30 kOhm, and the plates did not reach the taps within the half-cycle of reset. Every pfet of these
gates is now pfet_01v8_lvt.

## Capacitor switches lose width at the narrow end

Fingers narrower than about 1 um per two MIM cells raised the switch threshold through the
narrow-width effect, and the smallest branches had a longer ron·C than the large ones. Every bank
now has the same switch width per cell (0.5 um), so ron·C of every branch is under 0.4 ns at
slow_cold.

## Op-amp stuck with outputs at vdd

A common-mode amplifier that can only turn the first-stage loads off cannot pull outputs that sit at
vdd back down once the input pair is cut off (finding F5 of the design review). Two small pull-up
pfets keep current in the first stage in that state, so the loop can move the output common mode
both ways. Bench `startup` starts from outputs held at either rail and settles in 1.3 us at tt.

## Common-mode loop not breakable at the op-amp's pins

With the sense resistors inside the op-amp, a probe at an output broke the differential loop but
left the common-mode loop closed through the sense network. The op-amp is now opamp_core and
opamp_sense in one file, and bench `stab` places its probes between them. Because signoff reads a
cell's file only when the cell's name is instantiated, both halves have their own `[[cell]]` entry
in `signoff/sundew.toml`.

## No operating point for the replica in its ramp state

In the ramp state the replica's integrating capacitors are the only feedback, so `.op` in bench
`stab` had no dc solution. The bench adds 1 GOhm from each output to the opposite input, which
moves nothing above 1 kHz, and places the ramp taps at vcm so that the operating point sits at
mid-supply.

## Double edges at the logic's inputs

The comparator output and the reset input cross the analog-to-digital bridge slowly, and a bridge
with separate low and high thresholds sent an unknown level followed by a second edge into the
logic. Both thresholds are now vdd/2, so each crossing is one clean edge.

## Corner supply not visible in the control block

The corner's `vdd` parameter is not available to `meas` and `let` in the control block. Benches
that scale a logic level by the supply read it from a node (`vdd_level`) driven by a source of
value `{vdd}`.

## Standard-cell drivers without junction areas

The kit's sky130_fd_sc_hd transistor netlists carry no drain and source areas, so the buffers
between the logic and the switch gates were first simulated without their junction capacitance.
The buffers (buf_2 and buf_4) are now simulated from the kit's own layout, extracted for
capacitance, with drain and source areas on every device and their internal wiring. The drivers
block is included by the decks rather than listed, so that the buffers are the leaves that reach
the extraction. The capacitors at the driver outputs now stand for the wire to the banks alone.
Calibration at tt gave the same code and cutoff as before (13, 101.0 kHz, frozen at 26.50 us).

## THD and IM3 near the transient's accuracy

At tt the thd bench read -108.7 dB and the im3 bench -137.3 dBc, close to what the 50 ns and
5 ns steps of their transients were thought to allow. A floor of the solver would stay put or
grow in step with the tone, while a third-order product grows by 12 dB against the tone (18 dB
absolute) for 6 dB more tone. Both benches were therefore run at tt with the tones 6 dB larger
(`--at tone_db=6`), and once more at 6 dB smaller, with the harmonics of the thd record taken
apart.

| Tones | THD (dB) | HD2 (dB) | HD3 (dB) | HD5 (dB) | IM3 (dBc) |
|---|---|---|---|---|---|
| -6 dB | -121.1 | -154.2 | -121.1 | -167.7 | -149.0 |
| specification's level | -108.7 | -148.2 | -108.7 | -143.0 | -137.3 |
| +6 dB | -94.7 | -141.9 | -94.8 | -114.7 | -125.3 |

IM3 grew by 11.7 and 11.9 dB against the tone (17.9 dB absolute for the second step), which is a
clean third-order law. HD3 grew by 12.4 and then 13.9 dB (19.9 dB absolute), and HD5 by 24.7 and
28 dB. The small excess at the larger swing comes from fifth-order terms setting in, and growth
faster than a third-order law rules out a floor, which would make it slower. HD3 sets the THD
figure at every corner (fast_hot at +6 dB: -106.4 to -92.4 dB).

The bench's own decks, with the code fixed at 13, were then run with the steps and tolerances
tightened. For thd, a 10 ns maximum step, reltol 1e-5, abstol 1e-14, vntol 1e-9 and chgtol 1e-17,
with a 600 us record analysed over its last 8 periods, gave -108.68 dB at the specification's
level and -94.74 dB at +6 dB, equal to the CI settings within 0.01 dB. Gear integration gave the
same. For im3, a 1 ns step with the same tolerances gave -137.37 and -125.36 dBc, within 0.12 dB,
and windows of 1, 2 and 4 periods of 50 kHz agree within 0.01 dB. The tight runs took 30 s (thd)
and 71 s (im3) of ngspice time against 4.6 s and 15 s, for no change in the figures, so the CI
settings are kept. Both benches now take the tone level as `tone_db` (0 dB in CI), and the thd
bench prints HD2, HD3 and HD5 beside its figure.

## Op-amp layout: taps too far from the long rows

The first drawing had well and substrate taps only at the ends of each row. Magic's full rules
flagged 54 pfet fingers over 15 um from an n-tap (LU.3) and the middle of the load row over 15 um
from a p-tap (LU.2), because the output current-source rows are 105 um long. Every island now has a
tap bar along its top edge, tied in li to the supply strips below it, and Magic finds no violation.

## Op-amp layout: tap bar implants against the row-end taps

The new tap bars' nsdm and psdm stopped 0.15 um short of the implant of the tap column at the row
end (nsdm.1 and psdm.1 need 0.38 um), the li of an end strip met the bar's li in a sliver under
0.17 um (li.1), and the n-well ended 0.09 um above the top tap bar (diff/tap.10 needs 0.18 um). The
bars now start 0.3 um inside the island, their li runs the island's full length, and the n-well
reaches 1.3 um above the top row.

## Op-amp layout: resistor model names and lengths

Magic extracts a drawn 0.35 um res_high_po under the name of the kit's 0.35 um model,
sky130_fd_pr__res_high_po_0p35, and the schematics of opamp_core and opamp_sense name the same
model, so that schematic and extraction carry the same device. The first drawing also shortened the resistors, to 26.46 um for the
nulling resistor and 12 segments of 78.12 um for each sense resistor, on an estimate
that put the 0.35 um model 13 % above the generic one. An operating point at tt with the
signoff header showed the two models equal at this width (54.69 kOhm for 54 um, 1.0755 MOhm for
1080 um), so the shortening had set the nulling resistor at 27.3 kOhm and each sense resistor at
0.944 MOhm. The lengths are back at the first values: 30 um (30.8 kOhm) and 12 segments of
89.11 um (1.075 MOhm). The lowest loop margin, biquad2's common mode at fast_hot and code 0, went
from 58.4 to 60.5 degrees, and the op-amp bench's margin at fast_hot from 64.7 to 67.4 degrees.

## Op-amp layout: bandwidth lost to wiring across the Miller capacitor

With a full met4 sheet over each Miller array, the extraction added 45.6 fF from outp to zero_p and
11 fF from first_p to outp, and GBW fell from 8.46 MHz (schematic) to 7.97 MHz at slow_cold. The top
plate is now met4 over each unit cell joined by 0.5 um straps, and the first-stage risers and tracks
sit apart from the output ones, with a vdd track between them in the top channel. The coupling is
now 42.5 fF and 2.8 fF (most of the first term lies over the cells themselves), and GBW at
slow_cold is 8.06 MHz.

## Op-amp layout: wide-metal rules on the MIM top plates

The first unit cells had 3.2 um met4 squares, over the 3 um that makes met4 wide, and Magic
applied its wide-metal spacing to every strap beside them (met4.5a and met4.5b). Each cell now has
a 2.8 um met4 square over a 7 by 7 via3 array. In the same change the strap from the top plate to
the nulling resistor began 0.15 um above the cell's met4, which left the Miller capacitor open:
LVS failed and the op-amp bench found no crossover at slow_cold. The strap now overlaps the cell.

## Op-amp layout: junction perimeters as Magic counts them

The first junction table from the layout script left the gate edges out of the perimeters, so pd
and ps were about half of what Magic extracts. Magic gives each source or drain strip its whole
perimeter, gate edges included, shared among the fingers beside it. The script now counts them the
same way (`layout/opamp.py --junctions` prints the table), and the schematic carries them.

## Whole-circuit runs slowed by the extraction

With the op-amp's extraction in place, a cal run at tt took 79 s of CPU against 28 s on the
schematic. Magic writes every finger and every MIM unit cell as an instance of its own, so each
op-amp grew from 23 instances with m to 100 transistors and 92 capacitors, and the three op-amps
dominate the run. Fingers that share all nets, model and size are one device to the simulator, so
`make extract` now merges each such group into one instance with m and mult (sundew/parallel.py),
averaging the drain and source areas so that their sums stay, and keeps every extracted wiring
capacitor. mult keeps the kit's mismatch scaling for the merged device. cal at tt gave the same
cutoff on both netlists (100.92 kHz at code 13) and now takes 28.5 s.

## Logic bench: Icarus and unknown bits in a concatenation

The first run of the logic bench counted 160,770 failures, each an unknown output while the search
ran, although every output bit was known. Icarus 13's `$isunknown` returns 1 for a concatenation
such as `{code, rep_rst, cmp_clk}` even when no bit is x or z. The bench takes the reduction xor of
the bits instead, which is x exactly when one of them is x or z, and the reset test checks each
output bit on its own. Icarus also rejects unpacked array parameters and `automatic` variables
declared in an always block, so the bench keeps its tables in variables.

## Reset test: a clock before the reset

With the clock running while rst_n was still unknown, the reset test passed even with cal_en's
reset assignment removed. Icarus takes an if on an unknown condition as false, so the reset
synchroniser shifted in ones before the reset came, the logic left reset, and a default branch of
the state decode set cal_en before rst_n fell. The test's clock now starts with the reset. Removing
cal_en's reset assignment then gives 88 unknown output bits, and removing fcode's gives 790.

## Logic bench: per-edge checks on the longest period

Two background searches at the longest period take 2.1 million clock cycles, and the first bench
that judged every falling edge in full took 60 to 69 s of CPU, 55 s of it on those searches. The
logic alone takes 6.3 s for a million cycles in Icarus, while the full checks cost about 11 us an
edge. The bench now judges an edge only when an output, a synchronised pin or the manual word has
moved or a move is due, which gives the same verdicts and brings the whole bench to about 33 s.

## Stock flow: worst slack of one corner

The flow's final report gives the worst slack over both corners together, and the first corner
report, which called `report_worst_slack -corner`, stopped the final step, because this OpenSTA
takes scenes and that command has no corner option. The hook `flow/corner_report.tcl` now calls
`sta::worst_slack -corner`, which still accepts a corner, once for setup and once for hold at
each corner, in the final session on the extracted parasitics.

## Stock flow: the slow corner is the cold one

The first slow corner was the kit's ss Liberty at 1.60 V and 100 C. At 1.60 V the ss cells are
slower cold, for example an inv_2 rise of 33.8 ps against 27.3 ps and a dfrtp_1 clock-to-output
of 594 ps against 572 ps at the smallest load, so the slow corner is now ss at 1.60 V and -40 C.
Setup slack went from 297.70 to 297.40 ns and hold slack at the fast corner from 0.130 to
0.105 ns.

## Calibration waveforms on a coarse grid

Bench cal writes the calibration waveforms for the datasheet on a 50 ns grid, interpolated from
the transient's own points in a new plot. The first deck named the transient's plot in the
interpolation as `$tran_plot.v(rst_n)`, which ngspice read as a variable called `tran_plot.v`, so
every vector failed. The plot's name is now taken in braces, `{$tran_plot}.v(rst_n)`. The grid from
28 to 60 us keeps the file near 100 kB against 800 kB for the step record at every point, and the
added lines cost about 4 ms of ngspice time in a run of about 30 s.

## THD sweep: swing taken over a window one point short

The first collector of `make thd-sweep` measured the output swing over the last period of the
record, cut out beforehand. The cut started at the first point inside the period, so the record
was a fraction of a step shorter than the analysis window, and the measurement refused it. The
whole record is now passed, and the measurement takes its last period itself.

## Datasheet plots near the size limit

Drawn as full-colour PNGs, the plots with markers and several curves came to 54 to 57 kB. They are
now reduced to 128 colours before they are written, which leaves each under 25 kB with no visible
change.

## Model fit

Benches `model_agree` and `model_mc` fit the Verilog-A model (model/sundew.va, wired as the cells
in model/sundew.spice) at their own corner before they use it, from these block simulations
(model/fit.py):

| Parameter | Block simulation |
|---|---|
| unit segment and its capacitance to vss | one res_high_po segment (0.35 by 54 um), operating point with 0.1 V across it and ac admittance at 100 kHz |
| unit cell and bank parasitics | capbank2, capbank7, capbank14 and capbank_rep at codes 0, 1, 2, 4, 8, 16 and 31, ac admittance at 100 kHz from each plate, each capacitance a straight line in the closed cells |
| A0, GBW, input capacitance | the extracted op-amp as an inverting stage of gain 1 with the filter's loads, gain from the voltage across its inputs at 10 Hz and 100 kHz, current into its inputs at 100 kHz |
| replica time constant | the replica cell at codes 0 and 31, fed by its own refdiv, slope from 0.5 to 1.5 us into the ramp; with 93 unit segments it gives the replica's capacitance |
| replica op-amp offset sigma | 32 extracted op-amps as unity-gain buffers in one operating point |
| comparator offset sigma | 24 comparators, each clocked with 220 ns low and 80 ns high while an integrator moves its input difference against each decision by a step that halves each cycle, trip point after 9 decisions |

The offset decks set MC_MM_SWITCH after the header, whose seed they keep, so every instance is a
fixed draw of the kit's own mismatch. The model draws both offsets as zero-mean Gaussians with
these sigmas. The means of the draws at tt (0.10 mV for the comparator, -0.23 mV for the op-amp)
are within their standard errors of zero.

## Comparator offset overstated by a static balance

The first fit took each comparator's offset from a nulling loop that held the two inner nodes equal
in an operating point with the clock high. Over 32 draws at tt that gave a sigma of 1.9 mV, against
the 0.77 mV of the input pair alone. In the balance the latch nfets carry the pair's current and
their own mismatch counts in full, while in operation the pair charges the inner nodes from vss and
the decision is mostly made before the latch turns on. The trip point found in transient, with the
same draws, has a sigma of 0.53 mV, so the fit now uses the trip point.

## Comparator memory with a short reset

A 5 MHz fixture clock with 100 ns low moved some trip points by up to 0.34 mV against a 1 us clock
(draw 5 at tt: -0.51 against -0.17 mV). The weak reset nfets (0.42 by 1 um, chosen against kickback)
do not clear the inner nodes in 100 ns, so the last decision leaks into the next. With 220 ns low
the eight draws checked agree with the 1 us clock within 0.04 mV. Trip points reached from the
other side still differ by up to 0.2 mV in a few draws, which the sigma includes.

## Offset draws slow in one operating point

With 32 op-amps and 32 comparators in one deck the operating point needed 1,800 Newton iterations
and 15 s. Apart, the op-amp buffers take 5.5 s, and the comparators now run in a transient of
their own.

## Model cutoff slightly below the transistors'

At every code and corner compared the model's cutoff is 0.23 to 0.70 % below the transistor
filter's. The model is most sensitive to its op-amp. At tt and code 13 its input capacitance
(0.49 pF) raises the model's cutoff by 0.27 %, and doubling GBW raises it by 0.97 %. The
single-pole fit at 100 kHz leaves out the op-amp's second pole and its nulling zero. The offset was
not examined further, since it is well inside the 3 % of the row.

## Crossed bits in a c1 bank stay inside the agreement

With d4 and d3 crossed at the c1 bank of the second biquad, model_agree at tt read 2.83 % (code
10, where the transistor cutoff fell by 3.2 %), and with d3 and d2 crossed there 1.27 %. A larger
c1 lowers f0 but raises Q, and the two nearly cancel at the -3 dB point, so model_agree's 3 % does
not catch a slip in a c1 bank. A c2 bank moves f0 and Q the same way. The planted fault (d4 and d3
crossed at the outp side c2 bank of the second biquad) raises the figure to 6.94 % at tt, 7.11 % at
slow_cold and 6.74 % at fast_hot.
Rows code_steps and stopband_code_steps, added since, do see a c1 bank's bits crossed: with d4
and d3 crossed at the c1 bank of the first biquad, bench ac at tt on a copy of the project read a
worst step of 0.316 LSB at -3 dB and 4.24 LSB at 1 MHz.

## Model calibration: the compiled logic's path lowered

The first clean-clone run of model_mc stopped at its first draw, "the search did not finish". The
clone's folder name held capitals, and ngspice lowers the case of a model's string parameters, so
d_cosim looked for the compiled logic under a path that did not exist and every code bit stayed at
0. The runs in the working tree had no capitals in their path and passed. Each calibration now
reads a copy of the compiled logic beside its deck by a relative path, and a log that says d_cosim
could not open its input stops the bench. A rerun from the same clone gave the same figure as the
working tree, 2.378 %.

## Code steps read on a coarse grid

The first code-step figure came from the search's own sweep of 40 points a decade and read up to
0.051 LSB at tt (bench ac), with signs that alternated from step to step, on a filter whose cells
add exactly one unit a code. The -3 dB point was interpolated between points 6 % apart, so each
cutoff carried an interpolation error of the order of 0.1 % against a step of 2.1 to 6.1 %. On analytic
Butterworth responses that grid gives 0.055 LSB. The search now sweeps 200 points a decade from
1 kHz to 1 MHz, which reads at most 0.0021 LSB on the analytic responses with the filter's nominal
code at 7, 13 and 22 (tests/test_measure.py), and 0.0016 LSB at tt on the transistors. It adds
0.4 to 4.4 s of CPU time to each filter bench at tt (README, run time).

## Code-step limit

Row code_steps holds the worst step of 1/fc between adjacent codes, against one unit of the word,
at 0.05 LSB. The unit is the least-squares slope of 1/fc over the 32 codes, so the fixed part and
every parasitic that scales with the code fall into the intercept.

Matching of the banks sets the spread of a good die. A cap_mim_m3_1 cell of 3.5 by 3.5 um has a
relative sigma of 0.47 %·um / 3.65 um = 0.129 % in the kit's models, and a branch of n cells
averages n draws. The widest step is the carry from 15 to 16, where 16 units replace 15, so in a
bank of u cells a unit it has a sigma of 0.129 % · sqrt(31 / u) units: 0.0051 units in a c2 bank
(u = 2), 0.0027 in capbank7 and 0.0019 in capbank14. Tying off one unit branch on one side of a
bank (the planted fault and three more tried on copies at tt) gave the cutoff's sensitivity to
each bank, in LSB a unit: 0.246 for either side of the c2 bank of the second biquad, 0.237 for
either side of that of the first, 0.038 for capbank14 and 0.021 for capbank7. The step's sigma is
then sqrt(2 · 0.246² + 2 · 0.237²) · 0.0051 = 0.0025 LSB, and the c1 banks add under 1 % to it.
Six sigma of matching (0.015 LSB), the figure's own grid error (0.0021 LSB) and the systematic
bend of 1/fc with code (under 0.001 LSB, from a quadratic fit at tt) add up to 0.018 LSB. The
limit of 0.05 LSB leaves a factor of 2.8 over that sum and sits a factor of 4.7 under the
0.237 LSB of the least sensitive c2 branch. A wrong c1 branch moves a step by 0.021 to 0.038 LSB,
under the limit, because a larger c1 lowers f0 and raises Q and the two nearly cancel at the
-3 dB point, and a limit tight enough to catch it would leave less than 0.003 LSB over the sum
above. The c1 branches are caught in the stopband instead (next note).

## Code steps in the stopband

Far above the cutoff each multiple-feedback biquad falls as w0² / w², with w0² = 1 / (R2 R3 C1 C2),
so the filter's gain at 1 MHz goes as 1 / (C1 C2 C1' C2') and |H(1 MHz)|^(-1/4) is the geometric
mean of the four capacitors, each 16 + code units with its parasitics. Row stopband_code_steps
holds the worst step of that figure between adjacent codes against one unit at 0.05 LSB, with the
unit taken as for row code_steps, the least-squares slope over the 32 codes. Bench ac reads it from
its code sweep, whose last point is 1 MHz, so no simulation is added. At 1 MHz both biquads are far
past their f0 at every code: code 0 at fast_hot, the highest cutoff (233.9 kHz), is 52.9 dB under
the passband there (bench ac at fast_hot in the CI run on 4608870). The figure refuses a code that
is less than 40 dB down; there an ideal Butterworth response's figure is within 1.3e-5 of its
asymptote, (1 + x^8)^(1/8) against x, with x the frequency over the cutoff. Nearer the cutoff the
figure fails: at 199.5 kHz, the point of the same sweep nearest 200 kHz, code 0 at fast_hot is
only 0.6 dB down and the worst step reads 0.58 LSB on the design.

Every capacitor enters with a weight of a quarter, and a c2 bank's side with an eighth, since the
differential gain takes the mean of the two sides. Tying off the d0 branch of one bank (bench ac
at tt on copies of the project) gave these sensitivities, in LSB a unit, at -3 dB (row code_steps)
and at 1 MHz:

| Branch tied off | At -3 dB | At 1 MHz |
|---|---|---|
| c1 bank of the first biquad (capbank7) | 0.021 | 0.259 |
| c1 bank of the second biquad (capbank14) | 0.038 | 0.279 |
| c2 bank of the first biquad, one side (capbank2) | 0.237 | 0.126 |
| c2 bank of the second biquad, one side (capbank2) | 0.246 | 0.134 |

With the sigmas of the carry from 15 to 16 of the previous note (0.0027 units in capbank7, 0.0019
in capbank14 and 0.0051 in each side of a c2 bank), the step's sigma at 1 MHz is
sqrt((0.259 · 0.0027)² + (0.279 · 0.0019)² + 2 · (0.126 · 0.0051)² + 2 · (0.134 · 0.0051)²)
= 0.0016 LSB, and six sigma is 0.0095 LSB. The figure reads one point of the sweep, so it has no
grid error; on analytic Butterworth responses with the nominal code at 7, 13 and 22 it reads under
1e-5 LSB (tests/test_measure.py).

The design itself, without mismatch, reads 0.0094, 0.0148 and 0.0076 LSB at tt, slow_cold and
fast_hot (CI run on 4608870) and 0.0073 to 0.025 LSB at the seven crossings (`make crossings` on
the same sources, doc/crossings.md), always worst at the carry from 15 to 16. The bend sits at the
carries and grows about as the square of the branch that closes: at ss, 1.62 V and 85 C the steps
15 to 16, 7 to 8 and 3 to 4 stand -0.027, -0.006 and -0.001 LSB off the trend of their
neighbours, as if a branch of n units were n (1 - 1.6e-4 n) units in this figure. It is largest
with high passives at 1.62 V (0.025 at ss and 85 C, 0.019 at ff and 85 C, 0.015 at slow_cold) and
least at 1.98 V (0.0073 to 0.0077). Row code_steps, in which a c2 branch weighs twice what it
weighs here, reads +0.0016 LSB at the same carry at ss, 1.62 V and 85 C, so the bend is not in the
c2 banks. With the switches of both c1 banks four times wider it read 0.027 LSB there, and without
the c1 banks' bottom-plate wire estimates 0.025 LSB (bench ac at that crossing, on copies of the
project), so the switches' resistance and those loads are not what sets it. Its cause was not
traced further. The banks' second switch a branch, which comes with their layout, changes every
open branch, and this row judges the result.

Six sigma of matching and the worst bend at the crossings, 0.025 LSB, add up to 0.035 LSB. The
limit of 0.05 LSB leaves a factor of 1.4 over that sum, less than row code_steps' 2.8, and sits a
factor of 2.5 under the 0.126 LSB of the least sensitive branch, so together the two rows catch a
branch missing from any bank. A limit under 0.035 LSB would leave no room for mismatch at the
crossing of ss, 1.62 V and 85 C, one over 0.126 LSB would leave a c2 bank's side to row code_steps
alone, and one over 0.259 LSB would miss a c1 branch.

## Calibration's code against the filter's nearest code

The search keeps a trial while the replica's ramp passes the threshold, so it ends on the code
below the replica's decision point, and the replica's half unit less places that point half a code
above the filter's code at 100 kHz. The calibration residual is the decision point less half a
code less the filter's continuous code at 100 kHz. While its magnitude stays under 0.5 LSB, a die
whose filter sits at its code's centre is calibrated to its nearest code, and a fraction |r| of
dies, spread evenly over a code, is calibrated one code off, with a cutoff error of up to 0.5 + |r|
LSB in place of 0.5.

Bench nearest takes the decision point on the transistors from the five trials of the whole
circuit's calibration. The ramp at each strobe is fitted as a + b / (15.5 + code), and the fit is
solved for zero. The comparator's own offset is not in that figure. The filter's continuous code
at 100 kHz comes from the same sweep as the filter benches', interpolated in 1/fc. From the
nominal runs of the CI job on commit 3ca5ccc (benches nearest and model_agree):

| Corner | Replica decision | Filter at 100 kHz | Residual (LSB) | Model residual (LSB) | Code, calibration and filter |
|---|---|---|---|---|---|
| tt | 13.847 | 13.277 | +0.070 | +0.117 | 13, 13 |
| slow_cold | 7.664 | 7.114 | +0.050 | +0.034 | 7, 7 |
| fast_hot | 22.665 | 22.068 | +0.097 | +0.172 | 22, 22 |

The residual on the transistors leaves 0.40 LSB or more to the 0.5 LSB boundary, and the model's
0.33 LSB or more. At the nominal runs the replica's decision lies 0.15 code from the next trial at
tt (the code-14 trial was decided at -1.7 mV, against 12.3 mV a code), and 0.34 code at the other
corners. The filter's code at 100 kHz lies 0.22 code from its rounding boundary at tt, 0.39 at
slow_cold and 0.43 at fast_hot, so row nearest_code holds at tt by 0.15 code of the replica's.
At the seven crossings (`make crossings`, doc/crossings.md) calibration found the filter's nearest
code in every case, with residuals of +0.03 to +0.11 LSB.

Row nearest_code compares integers at the nominal die, so a change that moves the replica's
decision towards the rounding boundary passes it until the decision crosses. Row
calibration_residual_transistors holds the residual on the transistors within -0.5 to +0.5 LSB at
the three corners, the limit of the model's row calibration_residual and for the same reason: past
it, a die whose filter sits at its code's centre is calibrated one code off. The figure is read
from the replica's ramp, so the comparator's own trip point is not in it. In the CI run on 4608870
the residual was +0.070, +0.050 and +0.097 LSB at tt, slow_cold and fast_hot, and at the seven
crossings +0.03 to +0.11 LSB as above.

## Passband peaking against the ideal Butterworth

Bench ac's figure bw_dev_db is the largest deviation of |H(f)| / |H(1 kHz)| from the ideal
fourth-order Butterworth 1 / sqrt(1 + (f/fc)^8) at the bench's own measured cutoff fc, over the
passband up to fc, at the code nearest 100 kHz (sundew/measure.py, butterworth_deviation). The
final sweep has 200 points a decade, since 40 left up to 0.01 dB of interpolation error in fc
itself. With the biquads as first drawn, every segment 54 um long (`signoff sim signoff/sundew.toml
ac` on 5ab6845), the response stood +0.330 dB over the ideal at 73.3 kHz at tt (code 13), +0.365 dB
at 72.4 kHz at slow_cold (code 7) and +0.286 dB at 72.4 kHz at fast_hot (code 22), and fell 1.0 dB
faster at 200 kHz at tt.

Cause. The counts alone (r1, r2, r3 of 6, 24, 2 and 6, 6, 4 segments, c1 = 7 and 14 c2) give
q = 0.5391 and 1.3093 against Butterworth's 0.5412 and 1.3066 at one f0, which is -0.02 dB.
The runs below are bench ac's circuit at code 13 and tt, swept at 400 points a decade, on copies
of the cells with one part at a time made ideal; each biquad's gain, f0 and q are fitted to its
complex response up to 200 kHz, and dev is bw_dev_db with its sign.

| Op-amp | Resistors | Wire estimates | Bank estimates | q1 | q2 | f01, f02 (kHz) | dev (dB) |
|---|---|---|---|---|---|---|---|
| extracted | kit | in | in | 0.5794 | 1.3942 | 94.6, 97.8 | +0.330 |
| one pole, 64 dB, 8.4 MHz | kit | in | in | 0.5755 | 1.3748 | 94.7, 97.8 | +0.286 |
| ideal | kit | in | in | 0.5513 | 1.3338 | 100.8, 101.0 | +0.195 |
| ideal | kit | out | in | 0.5508 | 1.3332 | 100.9, 101.0 | +0.190 |
| ideal | no body capacitance | out | in | 0.5480 | 1.3307 | 101.1, 101.1 | +0.159 |
| ideal | no body capacitance | out | out | 0.5446 | 1.3224 | 101.7, 101.7 | +0.093 |

Two causes add up. The op-amp's finite bandwidth raises q (by 5.1 % and 4.5 % against the ideal
op-amp's) and lowers f0 unequally, by 6.2 % in the first biquad (gain 4) and 3.2 % in the second;
a single-pole op-amp of the extracted one's A0 and GBW gives most of it. With an ideal op-amp the
passive parasitics still raise q by 2.3 % and 1.9 %: in the first biquad the banks' bottom-plate
estimates take 0.6 % (the c1 banks' closed bottom plates sit on xn and the open ones on xp, and add
to c1), the resistors' body capacitance 0.5 % and the cells' wire estimates 0.1 %; the last 1.0 %
(0.5446 against 0.5391) was not split further, and holds the banks' switch junctions and the
bench's 1 kOhm source. The "no body capacitance" runs take each segment as a plain resistor of a
54 um segment's resistance at tt. The q fitted to
the extracted op-amp's response grows with the fit's upper frequency (0.5715 and 1.347 up to
100 kHz), since its excess phase grows with frequency.

Fix. The resistor lengths predistort each biquad, with the counts and the banks unchanged: r1 and
r2 share one segment length, so the gain is kept; r3/r2 sets q and r2 r3 sets f0. The lengths are
found from five runs of bench ac's circuit around a first guess, each moving one of them (and so
the q and f0 multipliers), by minimising the largest deviation over a linear model of the
response, with the common f0 then set to keep the cutoff at the calibrated code where it was (so
calibration's code and the replica stay as they are). The first lengths (57.35 and 45.4 um in
biquad 1, 45.4 and 61.5 um in biquad 2) were tuned with the banks as schematics. With the drawn
banks' extraction in every bench, whose c1 units carry 9 to 11 % of parasitics and c2 units 6.6 %
(note "Capacitor banks in place"), the response peaked again: +0.1395 dB at 70.8 kHz at tt (code
12, cutoff 98.50 kHz), +0.1725 dB at slow_cold (code 6) and +0.1124 dB at fast_hot (code 20),
and at the crossings +0.2202 (slow_cold at 85 C), +0.1261 (fast_hot at 1.62 V), +0.0758
(fast_hot at -20 C), +0.2420 (fast_passives_high, code 3), +0.0792 (slow_passives_low, code 24),
+0.1420 (tt at 1.62 V) and +0.1367 dB (tt at 1.98 V), all near 71 kHz (`signoff sim
signoff/sundew.toml ac` and `signoff sim crossings/sundew.toml ac` on 0fe8a80). All but fast_hot
at -20 C and slow_passives_low missed the project row passband_deviation's 0.1 dB.

The lengths are now tuned on the banks' extraction. The five runs, at a 1 um step of each length,
were made at each of the three corners and seven crossings at its own code (bench ac's circuit
on 0fe8a80 with the lengths as parameters, 200 points a decade), and the largest deviation was
minimised over all ten at once, with tt's cutoff at code 12 held at 98.50 kHz: the lowest codes
stand high and the highest low, so the spread is centred. A second set of five runs around the
rounded result refined the model; the bench ac runs below meet its prediction at the final lengths
within 0.001 dB. Biquad 1: r1 and r2 segments 58.4 um,
r3 45.5 um (r3/r2 0.0652 against the counts' 0.0833, q 5.5 % under the counts', f0 4.7 %
over). Biquad 2: r1 and r2 44.05 um, r3 61.2 um (r3/r2 0.921 against 0.667, q 3.5 % under, f0
3.9 % over). The model (model/sundew.spice) gives r1, r2, r3 in unit segments by resistance: the
segments of 44.05, 45.5, 58.4 and 61.2 um are 0.8190, 0.8454, 1.0800 and 1.1310 of the 54 um
unit at tt (the kit's res_high_po at 27 C), their heads not scaling with length.

After the change (`signoff sim signoff/sundew.toml ac` at each corner and `signoff sim
crossings/sundew.toml ac` at each crossing, on 5831409), bw_dev_db is 0.0191 dB at tt (-, at
72.4 kHz), 0.0214 dB at slow_cold (+, 46.2 kHz) and 0.0458 dB at fast_hot (-, 71.6 kHz), under
the project row passband_deviation's 0.1 dB. At the crossings: slow_cold at 85 C 0.0612 (+, code
5), fast_hot at 1.62 V 0.0326 (-, code 19), fast_hot at -20 C 0.0814 (-, code 22),
fast_passives_high 0.0822 (+, code 3), slow_passives_low 0.0781 (-, code 24), tt at 1.62 V
0.0168 (-) and at 1.98 V 0.0219 dB (-). The spread follows the code and the op-amp's speed at the
case: the lowest code (3, fast_passives_high) stands highest and fast_hot at -20 C and the
highest code (24, slow_passives_low) lowest; the smallest room, fast_passives_high's, is 0.018 dB.
Its split between the banks and the op-amp was not traced further.

The other figures on 5831409: cutoff 98.495 kHz at code 12 at tt (98.50 before), 99.760 kHz at
code 6 at slow_cold and 98.616 kHz at code 20 at fast_hot; gain_10k 11.997, 12.003 and 11.988
dB, attenuation_1m 80.95, 80.76 and 80.67 dB, code_steps 0.0111, 0.0082 and 0.0136 LSB,
stopband_code_steps 0.0107, 0.0099 and 0.0128 LSB at tt, slow_cold and fast_hot; noise 87.4, 81.8
and 92.3 uVrms at tt, slow_cold and fast_hot; THD -106.6 dB at tt; bench nearest code_error 0 at
the three corners with residuals +0.091, +0.059 and +0.132 LSB (filter's code at 100 kHz 11.576,
5.947 and 19.495); model_agree (on f37d298) 0.915, 0.782 and 1.07 % with model residuals +0.207,
+0.053 and +0.402 LSB (0.880 and 1.032 % with +0.200 and +0.386 LSB at tt and fast_hot with the
first lengths, on 0fe8a80). Bench stab, startup, cal, THD and im3 at the extremes, and the fault
runs were not rerun for this change.

The planted faults c1_switch_tied_off, c2_switch_tied_off and c2_bits_crossed no longer applied:
they were written against the banks' ports before the complements and the hold node (712cba0)
and did not apply there either. They are rewritten on the present cells, with the complement bits
crossed along with d4 and d3 in c2_bits_crossed. At tt (`signoff sim`, each patch applied alone
on ee35a5b) they read stopband_code_steps 0.258 LSB, code_steps 0.254 LSB and model_agree 7.20 %,
each failing its row.

## Open plates held for a code step under signal

With the C2 plates at vdd and the C1 plates floating near 30 mV, a branch that closed carried
0.57 to 1.2 V onto a signal node, about 40 % of the tone's peak at the output for one code step.
Every branch now has a second nfet of its switch's size, driven by the bit's complement, that holds
the bottom plate while the branch is open: at a buffered copy of vcm in the C2 banks, where the
virtual ground sits, and shorted to the branch's own top plate in the C1 banks. Held at vcm, an
open C1 branch would load one inner node alone and keep about a quarter of its value (tuning
range 2.43 against 2.89 times, stopband step 1.37 LSB at tt); shorted, it holds no charge, and a
branch that closes moves only the charge of the inner nodes' differential swing. The replica's
bank changes code only while the replica is in reset and keeps its pull-ups to vdd.

On the schematic banks at tt (signoff sim of bench ac on 712cba0) the cutoff at code 13 is
100.83 kHz, the code step 0.0049 LSB and the stopband step 0.0069 LSB, against 100.90 kHz, 0.0049
and 0.0094 LSB before. The open C2 branches load the op-amp outputs as the pull-ups' did: the
lowest margin of the three corners, pm_bq2_cm at fast_hot and code 0, is 61.7 degrees.

## Hold node apart from vcm

Held at refdiv's vcm (about 750 kOhm) the open plates would couple every output's common mode into
vcm: at start-up, with the outputs released from a rail, vcm was dragged below 0.1 V and took up
to 17.4 us to come back. The hold node is a follower of its own (cells/holdbuf.spice: lvt pfet
pair, 4 uA tail from a 2 uA leg of the bias tree, 6 uA in all), whose input is vcm's gate and whose
output only the banks see. The single stage is stable with any capacitive load; a 1 pF MIM on
its output keeps the crossover near 3.8 MHz at code 31, where no branch is open, and the banks'
6 pF of open plates bring it to 0.5 MHz at code 0. Bench stab breaks its loop at the follower's
sense input (row pm_hold): 89.8 to 91.5 degrees over the three corners and both codes (signoff sim
on 712cba0). Bench startup now judges vcm and the hold node against their own final values as well
as the outputs against vcm: with the outputs released from either rail vcm is within 10 mV 6.4,
8.1 and 5.0 us after the supply reaches 90 % at tt, slow_cold and fast_hot, as before the change,
and the hold node with it. In the slow ramp vref itself, and vcm with it, is still rising when the
supply reaches 90 %, so that case sets the figure: 10.3, 11.0 and 9.9 us, under the 20 us row.

## Both switches of a branch at a code step

The complements came first from an inverter beside each bit's buffer. One stage against two, the
complement rose before the bit fell, and bench code_edges (a step 15 to 16 and back through the
drivers into all eight banks, with their channels at 0.6 V) found both gates of a branch up to
0.73 V above the channel together at fast_hot (bit 0), where both switches conduct and a C1 bank
shorts the inner nodes. Each bit and its complement now come from a non-overlapping generator (two
nor2 gates, each fed back from the other's buffered output), so one rises only once the other is
down. The gate voltage that both share at once then stays 0.49, 0.58 and 0.54 V under the channel
at fast_hot, slow_cold and tt (row switch_overlap), and the bit reaches its banks 1.0 to 2.0 ns
after the logic's edge.

## Nodes under the banks' switches at the largest swing

The old comment on the C1 banks said that an open switch never conducts because the inner nodes
swing by under 20 mV; at 0.6 Vpp the open plates floated near 30 mV and reached -5 mV at fast_hot.
With every open plate held, the bottom plates sit on the virtual grounds, the inner nodes or the
hold node, all at vcm. Bench thd prints the range of these nodes over its run: at the
specification's 0.6 Vpp at fast_hot 0.592 to 0.605 V, and at the THD sweep's largest tone (18 dB
over it, 2.96 Vpp with the outputs clipping) 0.501 to 0.702 V (signoff sim on 682b627). An off
nfet switch, its gate at 0 V, would need a node below about -0.4 V, and a junction one below about
-0.3 V; an on switch, its gate at vdd, holds a node up to vdd less a threshold, about 1.2 V. None
comes near.

## Capacitor banks: layout

layout/capbank.py draws the four banks from each cell's cells per unit. Each row of an array is
one unit, its cells on one met3 bottom-plate strip, and the rows are ordered so that every
branch lies symmetric about the centre row, which holds the one-unit branch: a gradient along
the rows is common to every unit, and one across them cancels in every branch's centroid. Inside
the two outer fixed rows a side, each branch's rows are spread evenly from the centre outwards.
A dummy cell at each end of a row (both plates on the row's plate) and a dummy row under and
over the array (both plates on top) give every active cell the same neighbours. Rows of
different plates keep 1.34 um of met3 from each other's MIM (Magic's capm.11), so the row pitch is
5.0 um against 4.34 um between the cells of a row. The narrow arrays are not folded: a fold
would take the inner units' plates past other branches' plates to the side.

In capbank2 and capbank_rep each row reaches its branch's met3 trunk at the array's side by a
met2 tab, and the trunks come down to the switches. The switches and the hold fingers (the
pull-ups in capbank_rep) take a row each under the array; in one row they made the block's box
45 um wide under a 17 um array, and capbank2 covered 12455 um² against 8828 um² now. The c1 banks
have a switch and a hold finger beside each unit row instead (next note), and cells/capbank7.spice
and cells/capbank14.spice now hold a unit subcircuit that LVS can match row by row. The plot
doc/capbank_layout.png is layout/plot.py on the GDS of commit b56a0a4.

## Capacitor banks: coupling between the c1 banks' plates

The first drawing of capbank7 and capbank14 had the c2 banks' trunks, and bench capbank on the
extraction read a worst code step of 0.156 LSB in capbank7 and 0.094 LSB in capbank14 at tt
against 0.0006 LSB in capbank2. In a c1 bank an open branch's plate is shorted to the top plate
and a closed one sits at sw, so any capacitance between two branches' plates appears between top
and sw whenever the two branches differ, and the bank is no longer binary. Magic found 13 to
72 fF between the plates of different branches, most of it where their trunks ran side by side
along the whole array, and about 5 fF
between neighbouring rows: with d4 closed, closing d0 added 0.05 units less than with d4 open,
one neighbour's coupling counted twice. In capbank2 and capbank_rep the same coupling joins quiet
nodes (sw, hold, vdd) and moves no charge from the top plate.

A met3 shield on the top plate's net between the rows alone left the trunks and read 0.137 LSB.
Each unit row of a c1 bank now has its own switch and hold finger beside it (the branch's m
fingers, one a row), so that no plate runs beside another branch's for more than one row, and a
shield on top between every two rows takes the rows' coupling, the same for every unit. Only the
gate lines, a vss line, sw and top run along the array. The worst step is now 0.0079 LSB in capbank7 and
0.0039 LSB in capbank14 at tt (signoff run signoff/capbank.toml, commit 86f944a). The shields
raise the row pitch to 6.55 um and add about 4 % to each c1 unit, which the trunked c2 banks
and the replica's banks do not carry.

## Capacitor banks: code-step limit

Row bank_code_steps (signoff/capbank.toml) holds the worst step of each bank's capacitance between
adjacent codes, against the ideal binary step, over all 31 steps of all four banks on the
extraction. The unit is the least-squares slope over the 32 codes, as in row code_steps, so that
the fixed part and every parasitic that scales with the code fall into the intercept.

Every instance of one bank carries the same drawn error, at the same step and with the same
sign, so the filter's step moves by the sum of the sensitivities (notes "Code-step limit" and
"Code steps in the stopband") times the bank's error e. At -3 dB: 2 · 0.246 + 2 · 0.237 = 0.966
for the four c2 bank sides, and 0.021 + 0.038 for the c1 banks, 1.025 in all. At 1 MHz:
2 · 0.126 + 2 · 0.134 + 0.259 + 0.279 = 1.058. Row code_steps' budget leaves 0.05 - 0.018 =
0.032 LSB to the banks, and row stopband_code_steps' 0.05 - 0.035 = 0.015 LSB, so e may reach
0.032 / 1.025 = 0.031 and 0.015 / 1.058 = 0.014 LSB. The limit is 0.014 LSB; the stopband row
sets it. A step error of the replica's banks moves the replica's decision by as much, against
0.40 LSB left to the calibration residual's limit, so the filter's banks bind. The schematic
banks read 0.00013 LSB (junctions only).

## Capacitor banks in place: every code one lower

With the extracted banks in place (commit e9b6a94) the filter's nearest code to 100 kHz fell by
one or two codes: bench ac gave 98.41 kHz at code 12 at tt, 99.71 kHz at code 6 at slow_cold and
98.58 kHz at code 20 at fast_hot, against 100.83 kHz at code 13, 100.38 kHz at code 7 and
100.15 kHz at code 22 with the schematic banks (`signoff sim signoff/sundew.toml ac` at each
corner, on e9b6a94 and on 712cba0, before the banks were drawn). The extraction adds 6.6 % to
each c2 and replica unit (fringe from the top plates to the bottom-plate met3 round each cell)
and 9 to 11 %
to each c1 unit, where the shields between the rows add the rest. Code steps at -3 dB read
0.0089, 0.0070 and 0.0113 LSB at tt, slow_cold and fast_hot (0.0049, 0.0042 and 0.0054 with
the schematic banks), and in the stopband 0.0101, 0.0095 and 0.0119 LSB (0.0069, 0.0057 and
0.0092), inside the 0.05 LSB of both rows and inside the room that note "Capacitor banks:
code-step limit" leaves to the banks. Calibration at tt (`signoff sim signoff/sundew.toml cal
--corner tt --samples 0`) found code 12, the filter's nearest code, and 98.52 kHz, against code
13 and 100.87 kHz with the schematic banks. The replica's banks grew as the c2 banks did, but
nothing in the replica follows the c1 banks' extra 3 to 4 %. Bench nearest on the merge of the
drawn banks (0fe8a80, `signoff sim signoff/sundew.toml nearest` at each corner) still found
calibration on the filter's nearest code at the three corners (code_error 0), with residuals of
+0.091, +0.058 and +0.125 LSB against +0.140, +0.101 and +0.180 LSB before: the filter moved by
about a third of a code more than the replica, towards the middle of the residual's range. Row function_tt holds (94 to 106 kHz). The
lowest phase margin at fast_hot, biquad2's common mode at code 0, went from 61.66 to 61.14 degrees.

## Whole-circuit runs slowed by the drawn banks

With the banks and the comparator drawn, one cal run at tt (`signoff sim signoff/sundew.toml cal
--corner tt --samples 0`) took 93 s of CPU time, against 35 s before this stage: the c1 banks'
extraction carries a switch and a hold finger for every unit row (124 transistors and 574 wiring
capacitors for the two), and the drivers' non-overlapping generators add 20 kit cells. With the
banks as schematics the same run took 53 s (both while `make crossings` ran on six other
processors). Two changes bring it down without touching the circuit:

- KLU, ngspice's sparse solver for larger circuits, in the transients of the whole circuit
  (benches/whole_circuit.inc, startup, code_edges) and of the filter benches but noise, whose
  .noise KLU breaks: 62 s against 93 s under the same load, the cutoff 98.469 against 98.481 kHz.
- A longest time step of 100 ns in cal, recal and nearest, where 20 ns had been the printing step
  and, by ngspice's default, the longest step too. Half of cal's 14,541 time points sat at that
  cap between the clock's edges. With three runs side by side, cal took 59 s at 20 ns, 46 s at
  50 ns and 38 s at 100 ns, and the cutoff read 98.469, 98.466 and 98.458 kHz, with the code,
  freeze time and supply current unchanged; recal gave the same codes and times, and nearest a
  residual of +0.094 against +0.092 LSB.
- Bench startup takes a longest step of 50 ns, which sets the resolution of its settling time
  (10.325 against 10.33 us at tt, 29 against 48 s), and bench code_edges a step of 50 ps against
  20 ps (overlap margin 0.4398 against 0.4407 V at tt, 15 against 27 s).
- Bench cal stops at 140 us, 50 us after its input step, where the slowest pole of the filter
  (q 1.31, decaying in 4.2 us) has fallen by e^-12: the cutoff read 98.459 against 98.458 kHz
  with the run to 170 us. Moving the step itself earlier, to 70 us, read 96.16 kHz, since the
  filter still settles from the search's trial codes, which reach its banks too; the step stays
  at 90 us.

## Calibration residual centred

On the drawn banks the calibration residual on the transistors sat at +0.06 to +0.15 LSB at every
corner and crossing, and at the crossing ff_1v62_85c, where the filter's 100 kHz lies at code
19.478, 0.022 code from the rounding boundary, calibration gave code 20 against the filter's
nearest 19 (`make crossings` on f936e64; cutoff 98.53 kHz, inside the specification). A
longer replica resistor lowers the decision code: the last of the 93 segments a side at 32 um
(0.4 of a unit shorter) moved the residual to +0.21 LSB at tt, and at 74 um (0.36 of a unit
longer) to -0.014, -0.038 and 0.000 LSB at tt, slow_cold and fast_hot and -0.003 LSB at
ff_1v62_85c, which then calibrated to code 19 (`signoff sim ... nearest` on copies). The replica's
last segment is now 74 um. The model counts the replica's resistors by resistance, 93.36 unit
segments, and its own residual moved from +0.207, +0.053 and +0.402 to +0.096, -0.035 and +0.264
LSB (bench model_agree), with cal at tt unchanged (code 12, 98.458 kHz).

## Held code over temperature

In one-shot mode the code is held after calibration, while res_high_po rises by about 514 ppm/K in
the kit's models (tnom 30 C) and cap_mim_m3_1 has no temperature term, so a held code's cutoff falls
as the die warms. Bench drift calibrates the whole circuit at -20 C and at 85 C, each in its own
ngspice process, and takes the filter alone at each held code at -20, 27 and 85 C, each deck with
the corner's header and its .temp line replaced. The bench stops unless every analysis in every log
ran at the temperature asked for, since `reset` after `option temp` returns to the deck's own
.temp and reports no drift. From `signoff sim signoff/sundew.toml drift --corner C --samples 0`
on c2fdf02:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Code calibrated at -20 C / 85 C | 12 / 11 | 6 / 5 | 22 / 20 |
| Code calibrated at -20 C, cutoff at -20 / 27 / 85 C (kHz) | 100.72 / 98.50 / 95.26 | 99.76 / 97.55 / 94.34 | 98.83 / 96.66 / 93.48 |
| Code calibrated at 85 C, cutoff at 85 / 27 / -20 C (kHz) | 98.77 / 102.12 / 104.43 | 98.77 / 102.13 / 104.45 | 98.62 / 101.97 / 104.26 |
| Slope from 27 C to -20 C (%/K) | -0.048 | -0.048 | -0.048 |
| Slope from 27 C to 85 C (%/K) | -0.0567 | -0.0567 | -0.0567 |

The slopes are those of both codes, which differ by under 0.0002 %/K, and are taken in % of the
cutoff at 27 C. The warm half is steeper than the cold half. A part calibrated at -20 C and
warmed to 85 C reaches 93.48 kHz at fast_hot, outside 94 to 106 kHz, so a part that sees the whole
temperature range must be recalibrated on the way.

The recalibration rule follows from the calibration's worst error and this drift. After
calibration the cutoff lies within 96.99 to 102.05 kHz over the corners, the crossings and their
mismatch samples (doc/crossings.md), and the rule takes that spread at any temperature of the
range. Warming lowers the cutoff,
and the lowest part leaves the range after a fall of 1 - 94 / 96.99 = 3.08 %. Cooling raises it,
and the highest part leaves after a rise of 106 / 102.05 - 1 = 3.87 %. At the steepest slope of
0.0567 %/K the lowest part reaches 94 kHz after 54 K of warming. The rule is therefore a
recalibration (rst_n low for at least 20 us) whenever the die has moved more than 50 K from the
temperature of the last calibration. The rule holds for a drift of up to 3.08 % / 50 K =
0.0616 %/K, which is the limit of row held_code_drift. At that drift, cooling by 50 K moves the
highest part to 105.2 kHz, inside the range. Those figures came from `make crossings` on f623465.
The crossings run again on c4a42ad, with the separate code buses and the balanced gate lines, gave
97.00 to 102.18 kHz: 3.09 % of room for warming, which the rule's 0.0616 %/K leaves as it is, and
a highest part of 105.3 kHz after 50 K of cooling at that drift.

Row held_code_drift holds the slopes from 27 C to each end of the range. A quadratic through the
three cutoffs of each code at each corner gives at most 0.0576 %/K, in % of the cutoff at the
start, for a move of 50 K anywhere in the range (the steepest from 35 to 85 C), which is still
under the 0.0616 %/K that the rule assumes.

## Tracking: periods and hysteresis

A background search takes 46 clock cycles from cal_en rising to its fall: 20 cycles of wake-up,
one to set the first trial and five trials of five cycles. Bench track measures 46.0 us and a
first ramp 21.5 us after cal_en rises at the three corners. The shortest period, 2^6 = 64 cycles,
leaves 18 cycles between searches and brings the first background search within 150 us of the
supply's ramp, short enough for a whole-circuit bench. The other settings are 2^10, 2^15 and
2^20 cycles.

The longest period follows from the drift and the error that calibration leaves. In steady state
tracking holds no more error than one-shot calibration (the rule below adds none), so the
cutoff starts within 97.00 to 102.18 kHz (doc/crossings.md) and may fall by 3.09 % before it
leaves the range
("Held code over temperature"). A change of the die's temperature reaches the code after at most
five periods: the one in which it arises and four searches in a row that agree. At 2^20 cycles
(1.05 s) that is 5.2 s, and the 3.09 % allow 54 K at the drift of 0.0567 %/K, so tracking holds
the cutoff for a die whose temperature moves by up to 10 K/s, far faster than a packaged sensor
node. A longer period would save nothing: bench track gives 72.71 uA in tracking at 2^20 cycles
against 72.71 uA with the code held, since the replica, comparator and ramp string draw their
65 uA for 46 us in 1.05 s.

The background wake-up first ended when the period count wrapped, so a period setting raised
during a wake-up kept the replica, comparator and ramp string on until the longer count wrapped:
981.5 us in the logic bench, about 1 s at 2^20 cycles. A wake-up now counts its own 20 cycles, as
the one after manual mode does, and the bench's 16 period changes give 21.5 us each.

A move of the filter's code needs four background searches in a row whose results lie on the
same side of the held code (finding B2). At a rounding boundary each search is a toss of a coin
decided by the comparator's noise, and without the rule the code would move at every other
search on average, each move stepping the cutoff by 3.5 %. With the rule the expected count of
searches between moves is 2^5 - 2 = 30. A die whose decision lies more than the comparator's
noise away from a boundary gives the same result in every search, so the rule holds no error
beyond rounding's half code: the code moves four periods after the die's decision has passed half
a code from it. The rule therefore adds to the held error only the drift over the lag above.
A move that falls due while hold is high waits for hold to fall, and a search that meanwhile gives
the held code cancels it.

In the whole circuit at the shortest period (bench track at tt, slow_cold and fast_hot), the first
background search gave the first search's result, and the code did not change.

## Code step under a tone: limit

Bench code_step sets the filter's code through the manual mode and steps it by one under the 20 kHz
tone of bench thd, 0.6 Vpp differential at the output, with the amplitude set from the gain at
20 kHz at the code stepped. It steps from the calibrated code c to c + 1 and across the largest
carry, from 15 to 16 and from 16 to 15, each on the output's rising zero crossing, where the inner
nodes' differential swing is largest. Its figure is the largest deviation of the differential output
from the steady response at the new code, which it takes from a run that holds the new code with the
same tone and phase a whole number of tone periods earlier. The settling time is the time to come
within 3 mV (1 % of the 0.3 V peak) of that response for good. One code's move of the response alone
leaves any band narrower than itself twice a period, so the output must then stay inside the band
for half a tone period before the window ends.

Tracking moves the code by one between packets, so a receiver behind the filter must already accept
the response moving by one code. At 20 kHz that move is almost all phase, about 1.1 degrees at tt.
On one part it hardly depends on the code, since the cutoff goes as 1/(u + code) with u =
16.37 units (bench ac's sweep at tt): the relative step 1/(u + code) and f/fc change in opposite
ways. It grows as the calibrated code falls. The bench reads it as the largest difference between
the two codes' steady responses:

| Part | Calibrated code | Move, calibrated code and the next | Move, 15 and 16 |
|---|---|---|---|
| tt | 12 | 5.752 mV | 5.722 mV |
| slow_cold | 6 | 7.191 mV | 7.246 mV |
| fast_hot | 20 | 4.478 mV | 4.424 mV |
| ff, 1.62 V, 85 C, passives high | 3 | 8.144 mV | 8.249 mV |

Calibration gives its lowest code, 3, at the crossing of fast devices, 1.62 V, 85 C and high
passives, the lowest code of any crossing (doc/crossings.md) and of the 500 draws of model_mc. An
ideal Butterworth response at that part's cutoff (101.9 kHz), with u = 16.37, moves by 2.70 % of the
tone there, 8.08 mV. A receiver that works with every part accepts that part's move between packets,
8.14 mV, so a step whose output stays within 8.14 mV of the new response puts no error before the
receiver that it does not already accept. Row code_step holds the worst step at the three corners to
8.14 mV. A step that only changed the code would read its own part's move at this phase, since the
output has not yet moved when the code changes, so an ideal bank meets the row at every corner and
crossing. Figures: `signoff sim signoff/sundew.toml code_step --corner C --samples 0` at the three
corners and `signoff sim crossings/sundew.toml code_step --corner fast_passives_high --samples 0`,
on 32b2d7b.

## Code step under a tone: gate lines beside the c1 banks' sw node

The first runs of bench code_step (on 32b2d7b, the commands of the previous note) missed row
code_step at every corner. Each cell gives the deviation and the settling time:

| Step | tt | slow_cold | fast_hot | ff, 1.62 V, 85 C, passives high |
|---|---|---|---|---|
| Calibrated code to the next | 12 to 13: 12.06 mV, 8.69 us | 6 to 7: 11.69 mV, 8.61 us | 20 to 21: 12.34 mV, 8.65 us | 3 to 4: 8.13 mV, 8.52 us |
| 15 to 16 | 22.11 mV, 11.01 us | 28.05 mV, 14.37 us | 16.98 mV, 8.27 us | 31.88 mV, 16.60 us |
| 16 to 15 | 32.60 mV, 12.47 us | 38.67 mV, 15.61 us | 27.43 mV, 9.73 us | 42.76 mV, 17.68 us |

The step from 12 to 13 closes one unit and opens none, so the charge that the closing branch takes
moves the inner nodes by 1/29 of their swing, about 0.2 mV on biquad1's 6 mV. Instead the edge of
the step kicked biquad1's inner nodes by -3.1 mV and biquad2's by -1.9 mV differentially, and with
no tone at all the output then swung by 11.2 mV, peaking 5 us after the step. The switches' channel
charge is not the cause: with every switch and hold finger of both c1 banks an eighth as wide in the
extraction, the step still read 10.7 mV. The gate lines are. In layout/capbank.py the c1 banks'
lines run the length of the array on met3 in the order top, sw, d0 to d4, n0 to n4, so d0 lies
beside sw, and the extraction holds 17.4 fF from d0 to sw in capbank7 and 17.5 fF in capbank14,
against 0.1 fF from n0 to sw. The other lines couple through the met2 stubs that cross them (d4 to
sw 6.6 and 8.4 fF, n4 to top 5.1 and 6.9 fF). A 1.8 V edge on d0 puts 31 fC on sw. With the
couplings of the d and n lines to top and sw taken out of both c1 banks' extraction, the step from
12 to 13 read 5.65 mV, the move between the two codes' responses at the step, and settled in 1.7 us.
Those runs were decks that the bench had written at tt (its step then at 89.5 or 100.5 us), each
with the one change named, run in ngspice.

A bit's d and n lines swing in opposite directions, so their kicks cancel where both have the same
coupling to sw and to top. In local_bank (commit b56a0a4) the lines now run in the order top, sw,
vss, d0, n0, d1, n1 to d4, n4 from the switches outwards. The vss line keeps every gate line from sw
and top along the array, each bit's two lines lie side by side, and the stubs of both cross the
same lines. The crossings were never the unbalanced part, since every stub of the old lines crossed
top and sw alike. Within a unit row the d stub runs beside the sw strip and stub and the n stub
beside top's, and these runs coupled d4 to sw and n4 to top. In the rows above the centre row the
two stubs are now crossed over, so that over each branch of two or more rows every gate line runs
as far beside sw as beside top. Magic's extraction gives these couplings in fF, with the old
drawing's in parentheses:

| Line | capbank7 to sw | capbank7 to top | capbank14 to sw | capbank14 to top |
|---|---|---|---|---|
| d0 | 0.41 (17.41) | 0.09 (0.11) | 0.52 (17.52) | 0.11 (0.12) |
| n0 | 0.11 (0.11) | 0.33 (0.32) | 0.12 (0.12) | 0.44 (0.44) |
| d1 | 0.54 (4.36) | 0.37 (0.18) | 0.70 (4.58) | 0.45 (0.20) |
| n1 | 0.41 (0.21) | 0.45 (0.64) | 0.49 (0.22) | 0.62 (0.87) |
| d2 | 1.12 (2.62) | 0.72 (0.33) | 1.47 (3.07) | 0.89 (0.38) |
| n2 | 0.82 (0.45) | 0.89 (1.28) | 0.97 (0.49) | 1.24 (1.74) |
| d3 | 2.24 (3.65) | 1.43 (0.63) | 2.92 (4.56) | 1.77 (0.73) |
| n3 | 1.79 (0.98) | 1.78 (2.56) | 2.12 (1.08) | 2.47 (3.47) |
| d4 | 4.48 (6.58) | 2.85 (1.25) | 5.84 (8.41) | 3.53 (1.45) |
| n4 | 3.58 (1.98) | 3.56 (5.11) | 4.24 (2.18) | 4.93 (6.94) |

An edge of bit k puts its swing times (C(dk, top) - C(nk, top)) - (C(dk, sw) - C(nk, sw)) on the
inner nodes differentially. For bit 0 that is 0.53 fF in capbank7 and 0.73 fF in capbank14, against
17.5 and 17.7 fF before, and for bit 4 1.6 and 3.0 fF against 8.5 and 11.7 fF. What remains grows
with a branch's rows and with the fingers' width, about 0.06 fF a row in capbank7 and 0.10 fF in
capbank14 from d to sw more than from n, and as much from n to top. Crossing the stubs over does
not move it, which points to the fingers, where the d gate runs beside the sw strip and the n gate
beside the top strip. The one-unit branch has a single row, which keeps its stubs uncrossed. The vss
line adds 32 fF from sw to vss in either bank to the inner nodes' fixed load. Bench capbank at tt
gives every bank's capacitance as before to 0.01 %. In `signoff run signoff/capbank.toml` on
b56a0a4 DRC, LVS and the fault bank_plate_on_wrong_switch passed, and row bank_code_steps read
0.0079, 0.0068 and 0.0092 LSB at tt, slow_cold and fast_hot, as before. The extra line makes
capbank7 18,342 um2 and capbank14 29,231 um2, against 18,023 and 28,875 um2.

Bench code_step (`signoff sim signoff/sundew.toml code_step --corner C --samples 0` on b56a0a4) now
gives, with the old figures of the table above in parentheses:

| Step | tt | slow_cold | fast_hot |
|---|---|---|---|
| Calibrated code to the next | 12 to 13: 5.71 mV, 1.64 us (12.06 mV, 8.69 us) | 6 to 7: 7.16 mV, 1.83 us (11.69 mV, 8.61 us) | 20 to 21: 4.43 mV, 1.41 us (12.34 mV, 8.65 us) |
| 15 to 16 | 24.94 mV, 11.94 us (22.11 mV) | 30.59 mV, 15.33 us (28.05 mV) | 19.81 mV, 6.22 us (16.98 mV) |
| 16 to 15 | 29.26 mV, 11.20 us (32.60 mV) | 36.21 mV, 14.54 us (38.67 mV) | 22.95 mV, 8.26 us (27.43 mV) |

The step from the calibrated code reads the move between the two codes' responses (5.75, 7.19 and
4.48 mV) and settles within 2 us, so it meets row code_step at the three corners. The crossing of
fast devices, 1.62 V, 85 C and high passives was not run again. The carry reads what
it read at tt with the couplings taken out (25.2 and 29.5 mV): the gate lines' kick had cancelled
part of the step up and added to the step down, as the next note explains, and the charge sharing
of the closing branches is left. Benches ac, nearest and cal at tt (`signoff sim
signoff/sundew.toml BENCH --corner tt --samples 0` on b56a0a4) kept their codes. Bench ac gave
code 12, 98.495 kHz, code steps of 0.0111 and 0.0107 LSB and a passband deviation of
0.0178 dB (0.0191 dB before), nearest code 12 and a residual of -0.013 LSB, and cal code 12 and
98.46 kHz (98.459 kHz before).

The c2 banks keep their drawing. Their gate tracks couple each d line to sw by 0.018 fF a finger
(0.26 fF for d4 in capbank2) and each n line to hold by as much, and no line to top. The sw node of
a c2 bank is one input of its biquad's op-amp, and the two c2 banks of a biquad take the same charge
from an edge, so it arrives in common mode. The replica's bank changes code only in reset.

## Code step under a tone: the carry in the c1 banks

An open c1 branch has its bottom plate shorted to its top plate and holds no charge (note "Open
plates held for a code step under signal"). A branch that opens loses its charge, and one that
closes shares the charge of the rest, so after a step the bank keeps the charge of its fixed part
and of the branches that stay closed, spread over every unit then closed: the differential voltage
of the inner nodes falls to about (16 + k) / (16 + n) of itself, with k the units of the branches
that stay closed and n the new code. From 12 to 13 that is 28/29, but at the carry from 15 to 16 no
branch stays closed and it is 16/32, half of the swing. With the gate lines' couplings taken out as
in the previous note, 15 to 16 still read 25.2 mV at tt and 16 to 15 29.5 mV, three to four times
the limit. From 3 to 4 at the crossing the factor is 16/20; that step read 8.13 mV with the gate
lines' kick of the other sign (d0 and d1 fall while d2 rises) and was not taken apart further. The
carry's kick follows the sign of the inner nodes' swing at the step in both directions, while the
move between the two codes' responses and the gate lines' kick change sign with the direction. Of
the two carry steps, which meet the same zero crossing, one therefore has them add and the other has
them cancel; here the step down is the one that adds.

With the gate lines balanced (previous note) the carry is what misses row code_step: 24.94 and
29.26 mV at tt, 30.59 and 36.21 mV at slow_cold and 19.81 and 22.95 mV at fast_hot for 15 to 16
and 16 to 15, against 8.14 mV (bench code_step on b56a0a4). The c2 banks need no change, since
their open plates sit at vcm with the virtual ground.

## Code step under a tone: attempts at the carry

Three attempts were made at the carry after the gate lines; row code_step stays in signoff/pending
as unmet, with the figures above as its best.

1. Balanced gate lines (note above, in the layout): the step from the calibrated code meets the row
   at the three corners (5.71, 7.16 and 4.43 mV), the carry does not.
2. A thermometer code in the c1 banks, so that a one-code step closes or opens a single unit row:
   the logic decoded the filter's code into 31 lines, the drivers made each line's switch and hold
   gates in a non-overlapping pair (an inverter and two nor2 cells a line), and the c1 banks were
   drawn with one line pair a unit row (DRC and LVS clean in `signoff run signoff/capbank.toml`,
   bank_code_steps 0.0031, 0.0023 and 0.0026 LSB, capbank7 31,713 um2 and capbank14 42,602 um2).
   With the c1 banks as schematics and the rest of the bench's decks at tt unchanged, the carry
   read 5.72 mV from 15 to 16 and 5.99 mV from 16 to 15, settling in 1.5 and 2.7 us, against 22.94
   and 27.56 mV for the binary banks in the same decks: inside the limit, at the size of the
   code's own move. It was not kept, because the whole circuit became too slow for CI: the first
   20 us of bench cal took 15.7 s of CPU against 5.3 s (the 93 kit cells of the generators and
   the banks' 2,000 more wiring capacitors among the 62 lines, which lumped to vss ran slower
   still), and a whole cal run did not finish in 9 minutes of CPU against about 50 s, while CI runs
   51 of them. The work stands on commit 368a9b3.
3. Binary c1 banks whose switches close slowly, so that the inner nodes give the closing branch
   its charge over a longer time: with an ideal network in the schematic banks that raised each
   switch gate through 1 MOhm into 1 pF and dropped it at once, the carry read 21.63 and 24.11 mV
   (decks as in attempt 2), little better than 22.94 and 27.56 mV.

The thermometer code meets the row; what it needs is a generator for its 31 lines that costs the
whole-circuit runs much less than 93 kit cells, or a cheaper way to simulate them.

While the thermometer code was tried, the drivers' subcircuit had 126 ports and every kit cell in
it sat unpowered: ngspice's parameter pass turned the call's node vdd, past about the hundredth
node, into the parameter {vdd}. A subcircuit with 96 ports and vdd last worked, one with 100 did
not, and one with 200 ports and vdd first did (decks run in ngspice on this machine). A long
subcircuit must take its supply among its first ports.

## Op-amp noise and the common-mode loop

At tt the first-stage NMOS loads (w = 1, l = 3, seven fingers a side, 3.5 uA) made 33 % of the
filter's output noise power from 1 to 100 kHz, mostly flicker, and the large PMOS pair 3 %
(finding D7 of the design review). Their gates were the common-mode amplifier's diode node, so
larger loads put their gate area into every common-mode loop: at w = 4, l = 12 the margins at
fast_hot fell to 4 to 12 degrees (finding R1). The Low Power Baseband Circuits section of Low
Power RF Integrated Circuits: Principles and Practice scales every device of the first stage for
flicker noise. Here the loads are split from the common-mode correction instead:

| Device | Size | Current | Gate |
|---|---|---|---|
| xload_p, xload_n | w = 1.5, l = 20, two fingers | 3 uA | load_bias, fixed |
| xload_diode | w = 1.5, l = 20, one finger | 1.5 uA from three 0.5 uA PMOS units (xload_feed) | load_bias |
| xtrim_p, xtrim_n | w = 1.05, l = 12 | 0.5 uA | cm_feedback |
| xcm_diode, xcm_sink | w = 1, l = 12 | 0.5 uA | own drain |
| xcm_sense, xcm_reference | pfet_01v8_lvt, w = 16, l = 2 | 0.5 uA | sense, vcm |

The loads are long and narrow (W/L 0.15 a side), since in the kit's models their channel noise,
which follows gm, weighed as much as their flicker noise once they were long: at w = 4, l = 12 and
W/L 2 they still gave 13.5 % of the noise power, six sevenths of it channel noise. cm_feedback now
carries 48 um2 of gate, against 51 um2 before. The common-mode tail fell from 3 to 1 uA and the
feed takes 1.5 uA, so the op-amp draws 31.5 uA against 32 uA.

The correction's 0.5 uA sets the common-mode loop's gain, about seven times lower than before.
The loop's crossover in bench opamp_cm fell from 2.96 to 0.72 MHz at tt and its margin is 65 to
77 degrees at the corners. Its dc gain left the output common mode 5.3, 6.0 and 8.6 mV below vcm at
tt, slow_cold and fast_hot (schematic op-amp, bench noise's operating point), close to the
filter benches' 10 mV check. The loads lose about 20 nA to their drain at 0.62 V against their
diode's 0.98 V, and the feed loses to its lower source-drain voltage, so the correction had to
carry about 4 % more than the common-mode amplifier gives it at balance. The trims are 5 % wider
than the diodes and the pair is wide for gm; on the extraction the output common mode sits 1.3,
-0.9 and -1.6 mV from vcm.

With fixed loads the stuck state of finding F5 came back: once the input pair is cut off, the
pull-ups' 0.5 uA cannot outdraw 3 uA of fixed load, and bench opamp at slow_cold held its outputs
at vdd. A pfet_01v8_lvt in series with the feed, its gate on the sense node, cascodes the feed at
vcm and cuts the loads' bias once the output common mode comes within a threshold of vdd; bench
startup (outputs held at either rail) and bench opamp settle at the three corners. Its first size,
w = 8, l = 2, left ngspice's operating point to fall back to a transient one at slow_cold (bench
opamp on the extraction, whose op-amp with its bias cut then read -18 uA from an unsettled state),
in 10 of 12 orders of the netlist's devices. At w = 4, l = 4 none of 60 orders fell back, but the
feed kept 0.15 V at slow_cold and the output common mode moved to -5.9 mV there; at w = 8, l = 4
none of 48 orders fell back and the feed keeps 0.19 V.

Loads biased from two more input devices beside the pair, feeding the bias diode, were tried on
the schematic: they follow the pair's current, so the correction would carry only the pull-ups'
current. They were dropped, because with the outputs at vss the pair and these devices leave
saturation together and a unity-gain buffer at slow_cold stayed there (outputs at 5 mV).

On the extraction (`signoff sim` at the three corners) the input-referred noise is 68.3, 64.1 and
72.2 uVrms against 87.4, 81.8 and 92.3 uVrms, and the op-amps give 17.4 % of the output noise
power at tt against 48 %. The lowest loop margins are 61.8 degrees (replica, differential,
fast_hot, code 0, against 62.9) and 62.7 degrees (replica, common mode, fast_hot, code 31, against
a lowest of 61.2 for biquad2). The drawn core grew from 12,140 to 13,845 um2: the loads are a
cross-coupled quad over two rows, their diode beside the lower row; the feed shares the pair's
second row with the common-mode tail, and the release sits at that row's end.

## Noise rows

Row noise_held holds the input-referred noise at 80 uVrms at the three corners. The corners give
68.3, 64.1 and 72.2 uVrms and the crossings 56.6 to 80.3 uVrms (ff with high passives at 85 C and
1.62 V the highest, `make crossings` on 1890dab, doc/crossings.md), so the limit leaves 11 % over
fast_hot, as much as the crossings reach above it. Every figure of the earlier first stage (87.4,
81.8 and 92.3 uVrms) lies above it. Row noise_opamp_share holds both op-amps' share of the output
noise power at 20 % at tt (17.4 % on the extraction), so that the resistors keep setting the noise.

## Start-up with fixed loads

The loads' bias stands on the feed, the release and a diode of 0.95 V gate voltage at fast_hot,
so during a supply ramp it comes up about 0.3 V of supply later than the input pair. In between
the pair drives the first stage up and the outputs down to vss, and once the loads are biased only
the correction's 0.5 uA beyond balance pulls the first stage back. In bench code_step at the
crossing of ff, 1.62 V and 85 C with high passives the outputs left vss 12.5 us into the run
(the supply is full at 10 us), where the earlier op-amp followed vcm throughout; the start-up
residual at the reference window (55.5 us) read 0.23 and 0.38 mV against the bench's 0.30 mV
check, so that case stopped with an error and code_step was not measured there. Row startup
still holds at every corner and crossing (9.7 to 11.5 us against 20). The case is listed in
signoff/pending; a larger correction range at start-up, without more current in normal operation,
is the open fix.
