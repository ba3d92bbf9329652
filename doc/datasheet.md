# Sundew-Tune datasheet

Sundew-Tune is a self-calibrating channel-select lowpass filter for the I path of a zero-IF
receiver, on SKY130 with 1.8 V devices. It is a fully differential fourth-order Butterworth filter
with a 100 kHz cutoff and 12 dB of gain, made of two multiple-feedback biquads. Every filter
capacitor is a fixed part of 16 units in parallel with a binary array of 1 to 16 units, and one
5-bit code sets all of them. At start-up a replica integrator, a latched comparator and a
successive-approximation search measure the RC product of the die and set the code, so that the
cutoff lands near 100 kHz at every process and supply, at the temperature of the calibration. After
calibration the code is held and the replica and comparator are powered down, so the cutoff then
falls by about 0.057 % a kelvin as the die warms (see Temperature drift). In tracking mode the
search runs again in the background and the filter's code follows the die, one step at a time;
in manual mode the code comes from pins (see Modes).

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

The op-amp of both biquads and of the replica is a fully differential two-stage Miller amplifier
with a pfet_01v8_lvt input pair and resistive common-mode sensing. It, the capacitor banks and the
comparator are drawn, and every figure on the transistors below simulates their extraction. The
other analog blocks (the biquads' and replica's resistors and switches, refdiv, bias, the hold
buffer) are simulated as schematics with junction areas and estimated wire loads, and the kit's
cells of the drivers from their own extracted layout.

Every open branch of a bank has its bottom plate held by a second switch driven by the bit's
complement: at the hold node, a buffered copy of vcm, in the c2 banks, and on the branch's own top
plate in the c1 banks. Each bit and its complement come from a non-overlapping generator in the
drivers, so a code step moves only charge set by the signal and never shorts a c1 bank's nodes.

The comparator is a latched comparator with a continuous tail: a pfet_01v8_lvt pair on a tail
current that always runs while calibration is on, a regenerative nfet latch released and reset by
weak nfets, and an SR latch. The specification names a StrongARM, whose tail is clocked. A tail
clocked at its gate with a slow edge matched the continuous tail on the comparator's own bench
(kickback 15.3 against 15.5 mV, trip sigma 0.82 against 0.76 mV at tt), but in the whole circuit
at tt it calibrated to code 15 and 94.49 kHz against the filter's nearest code 13, because the
slow turn-on delays the decision by over 100 ns while the replica's outputs still move; a fast
clocked tail kicked the replica outputs by up to 177 mV. The comparator keeps the continuous tail
(design notes, "Comparator: a StrongARM tail with a shaped edge").

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input around vcm |
| outp, outn | output | differential output around vcm, for 2 pF a side |
| vcm | output | common-mode reference, vref/2, decoupled on chip |
| vref | input | 1.2 V reference |
| ibias | input | 2 uA bias current into the pin |
| clk | input | 1 MHz clock of the calibration logic |
| rst_n | input | active-low reset of the calibration logic, whose release starts a calibration |
| done | output | high while the filter holds a searched code |
| track | input | tracking mode: a background search every 2^N cycles |
| period[1:0] | input | background period, N = 6, 10, 15 or 20 |
| manual | input | manual mode: the filter's code from code_in |
| code_in[4:0] | input | filter code in manual mode |
| hold | input | defers a move of the filter's code in tracking while high |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Reference vref | 1.2 V through 100 Ohm |
| Bias current ibias | 2 uA into the pin |
| Clock clk | 1 MHz, edges of 5 ns |
| Reset rst_n | low for at least 20 us after vdd, vref and ibias are valid, and at every recalibration |
| Recalibration | whenever the die has moved more than 50 K from the temperature of the last calibration |
| Source | differential around vcm through 1 kOhm a side |
| Load | 2 pF from each output to vss |

A reset shorter than 20 us lets the first ramp be judged before the replica op-amp, the comparator
and the ramp string have woken from their power-down.

## Characteristics

The characteristics were taken by the benches of signoff/sundew.toml. The least and greatest
figures range over the three corners of the specification (tt at 1.8 V and 27 C, slow_cold at
ss, 1.62 V, -20 C with high passives, fast_hot at ff, 1.98 V, 85 C with low passives), the
mismatch samples of cal at those corners, and the crossings of the specification's ranges that
`make crossings` runs (see Crossings), where a bench was run there. The typical figure
is the run at tt. Each extreme names the case where it was found. Phase margins are taken at codes
0 and 31, and the typical phase margin is the lower of the two. Noise is from .noise at the
operating point after calibration. ngspice has no periodic noise analysis, so the clocked replica
and comparator, which are powered down after calibration, are not in the noise figure.

<!-- generated by sundew/datasheet.py: characteristics -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew` and the crossings under `/work/xing/build/crossings`.

Every figure is from the transistors, with the drawn cells' extraction and the other blocks' schematics, unless its row says the model.

| Characteristic | Least | Typical | Greatest | Unit | Limit | Runs |
|---|---|---|---|---|---|---|
| Cutoff after calibration | 96.95 (ff_passives_high, sample 12) | 98.49 | 102.26 (tt_1v98, sample 7) | kHz | 94 to 106 | cal: 3 corners, 48 samples; crossings, 7 cases, 112 samples |
| Code found by calibration | 3 (ff_passives_high) | 12 | 25 (ss_passives_low, sample 12) |  |  | cal: 3 corners, 48 samples; crossings, 7 cases, 112 samples |
| Code frozen after reset release | 26.50 (ff_passives_high, sample 1) | 26.50 | 26.50 (ss_1v62_85c, sample 15) | us | at most 40 | cal: 3 corners, 48 samples; crossings, 7 cases, 112 samples |
| Supply current after calibration | 69.3 (slow_cold, sample 13) | 71.8 | 73.8 (fast_hot, sample 3) | uA | at most 180 | cal: 3 corners, 48 samples; crossings, 7 cases, 112 samples |
| Calibration's code less the filter's nearest code | 0 (fast_hot) | 0 | 0 (fast_hot) | codes | 0 to 0 | nearest: 3 corners; crossings, 7 cases |
| Calibration residual, replica decision against the filter's code at 100 kHz | -0.06 (ff_1v98_m20c) | -0.03 | 0.00 (ff_passives_high) | LSB | -0.5 to 0.5 | nearest: 3 corners; crossings, 7 cases |
| Gain at 10 kHz | 11.99 (fast_hot) | 12.00 | 12.01 (slow_cold) | dB | 11 to 13 | ac: 3 corners; crossings, 7 cases |
| Attenuation at 1 MHz | 79.8 (ff_1v62_85c) | 81.0 | 81.3 (ss_1v62_85c) | dB | at least 40 | ac: 3 corners; crossings, 7 cases |
| Worst code step against one unit, at -3 dB | 0.0082 (slow_cold) | 0.0110 | 0.0137 (ss_passives_low) | LSB | at most 0.05 | ac: 3 corners; crossings, 7 cases |
| Worst code step against one unit, in the stopband at 1 MHz | 0.0103 (slow_cold) | 0.0111 | 0.0137 (ss_passives_low) | LSB | at most 0.05 | ac: 3 corners; crossings, 7 cases |
| Passband deviation from the ideal Butterworth at the measured cutoff | 0.013 (tt_1v62) | 0.015 | 0.085 (ff_passives_high) | dB | at most 0.1 | ac: 3 corners; crossings, 7 cases |
| Input-referred noise, 1 to 100 kHz | 56.6 (ss_passives_low) | 68.3 | 80.3 (ff_passives_high) | uVrms | at most 150, at most 80 | noise: 3 corners; crossings, 7 cases |
| THD, 20 kHz, 0.6 Vpp differential out | -109.8 (slow_cold) | -108.0 | -104.0 (fast_hot) | dB | at most -55 | thd: 3 corners |
| IM3, 400 and 750 kHz tones, input-referred | -136.1 (tt) | -136.1 | -136.1 (tt) | dBc | at most -60 (stretch) | im3: 1 corner |
| Phase margin, biquad1 differential | 76.0 (slow_cold, code 31) | 99.4 | 101.3 (tt_1v62, code 31) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Phase margin, biquad1 common mode | 66.8 (ss_passives_low, code 0) | 72.8 | 77.3 (slow_cold, code 31) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Phase margin, biquad2 differential | 71.1 (ff_1v62_85c, code 31) | 78.7 | 83.8 (slow_cold, code 0) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Phase margin, biquad2 common mode | 62.4 (ss_passives_low, code 0) | 69.1 | 74.2 (ff_passives_high, code 31) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Phase margin, replica differential | 59.9 (ff_1v62_85c, code 0) | 71.1 | 81.6 (ff_passives_high, code 31) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Phase margin, replica common mode | 61.7 (ss_passives_low, code 31) | 68.8 | 75.2 (slow_cold, code 0) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Phase margin, hold buffer of the open c2 plates | 89.6 (ss_passives_low, code 31) | 89.9 | 92.0 (ff_passives_high, code 0) | deg | at least 55 | stab: 3 corners; crossings, 7 cases |
| Gate voltage of a branch's two switches, margin under the channel in a code step | 0.43 (fast_hot) | 0.48 | 0.55 (slow_cold) | V | at least 0 | code_edges: 3 corners; crossings, 7 cases |
| Output common modes, vcm and the hold node settled after the supply ramp | 9.71 (ss_passives_low) | 10.38 | 11.52 (ff_passives_high) | us | at most 20 | startup: 3 corners; crossings, 7 cases |
| Code change on recalibration after a 20 us reset | 0 (fast_hot) | 0 | 0 (fast_hot) | codes | at most 0 | recal: 3 corners |
| Code frozen after the second reset release | 26.50 (fast_hot) | 26.50 | 26.50 (fast_hot) | us | at most 40 | recal: 3 corners |
| Filter code change through a background search, tracking at the shortest period | 0 (fast_hot) | 0 | 0 (fast_hot) | codes | 0 to 0 | track: 3 corners; crossings, 7 cases |
| THD, 20 kHz, 0.6 Vpp out, over a background search and its wake-up | -84.0 (ff_1v98_m20c) | -83.1 | -73.4 (ff_passives_high) | dB | at most -55 | track: 3 corners; crossings, 7 cases |
| Steepest slope of a held code's cutoff over temperature | 0.0568 (slow_cold) | 0.0568 | 0.0569 (fast_hot) | %/K | at most 0.0616 | drift: 3 corners |
| Largest deviation after a one-code step under a 20 kHz tone, manual mode | 20.79 (ss_passives_low) | 29.24 | 38.20 (ss_1v62_85c) | mV | at most 8.14 | code_step: 3 corners; crossings, 7 cases |
| Model against transistors, cutoff at equal code | 0.75 (slow_cold) | 0.88 | 1.05 (fast_hot) | % | at most 3 | model_agree: 3 corners |
| Model calibration residual | -0.05 (slow_cold) | 0.08 | 0.25 (fast_hot) | LSB | -0.5 to 0.5 | model_agree: 3 corners |
| Model cutoff over the draws of model_mc, largest deviation | 2.49 (tt) | 2.49 | 2.49 (tt) | % | at most 6 (stretch) | model_mc: 1 corner |
<!-- end of characteristics -->

## Code against corner

The code that calibration finds moves with the RC product of the die. High passives need the
fewest capacitor units and low passives the most. The filter's nearest code is
the one that bench ac found nearest 100 kHz by its own search over all 32 codes at the same case,
with the filter alone. Bench nearest calibrates the whole circuit and then runs the same search,
and gives calibration's code less the filter's nearest code (row nearest_code holds it at 0) and
the calibration residual on the transistors: the replica's decision point, read from the ramp at
the five strobes, less half a code and less the filter's continuous code at 100 kHz. A residual r
calibrates a fraction |r| of dies, spread evenly over a code, one code off their nearest, and row
calibration_residual_transistors holds it within -0.5 to +0.5 LSB at the three corners.

<!-- generated by sundew/datasheet.py: codes -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew` and the crossings under `/work/xing/build/crossings`.

| Case | Process | Supply (V) | Temperature (C) | Passives | Code | Filter's nearest code (ac) | Code less the filter's nearest (nearest) | Residual (LSB, nearest) | Cutoff (kHz) | Freeze (us) | Supply current (uA) | Mismatch cutoff (kHz, samples) | Mismatch codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 12 | 12 | 0 | -0.03 | 98.49 | 26.50 | 71.8 | 98.36 to 102.24 (16) | 11, 12 |
| slow_cold | ss | 1.62 | -20 | high | 6 | 6 | 0 | -0.05 | 99.75 | 26.50 | 70.6 | 99.61 to 99.91 (16) | 6 |
| fast_hot | ff | 1.98 | 85 | low | 20 | 20 | 0 | -0.01 | 98.59 | 26.50 | 73.0 | 98.47 to 101.53 (16) | 19, 20 |
| ff_1v62_85c | ff | 1.62 | 85 | low | 19 | 19 | 0 | -0.01 | 101.33 | 26.50 | 72.0 | 98.43 to 101.49 (16) | 19, 20 |
| ff_1v98_m20c | ff | 1.98 | -20 | low | 22 | 22 | 0 | -0.06 | 98.82 | 26.50 | 72.2 | 98.69 to 101.62 (16) | 21, 22 |
| ff_passives_high | ff | 1.62 | 85 | high | 3 | 3 | 0 | +0.00 | 101.91 | 26.50 | 71.8 | 96.95 to 102.07 (16) | 3, 4 |
| ss_1v62_85c | ss | 1.62 | 85 | high | 5 | 5 | 0 | +0.00 | 98.76 | 26.50 | 71.5 | 98.63 to 98.92 (16) | 5 |
| ss_passives_low | ss | 1.62 | -20 | low | 24 | 24 | 0 | -0.02 | 100.31 | 26.50 | 70.7 | 97.89 to 100.47 (16) | 24, 25 |
| tt_1v62 | tt | 1.62 | 27 | typical | 12 | 12 | 0 | -0.03 | 98.46 | 26.50 | 71.2 | 98.33 to 102.21 (16) | 11, 12 |
| tt_1v98 | tt | 1.98 | 27 | typical | 12 | 12 | 0 | -0.03 | 98.52 | 26.50 | 72.3 | 98.38 to 102.26 (16) | 11, 12 |
<!-- end of codes -->

## Response

The response at the code nearest 100 kHz at each corner of the specification, from bench ac:

![response at the three corners](response.png)

The step response of the whole circuit after its own calibration at tt, from bench cal, for a
40 mV differential input step. The cutoff of the characteristics table is taken from this record
as the -3 dB point of the ratio of the output's and the input's spectra.

![step response](step.png)

## Calibration timing

While rst_n is low the code is 13 and the replica sits in reset. After release and a two-stage
synchroniser, the search tries each bit from the most significant down. Each trial is a reset of
half a clock cycle, in which the replica op-amp is a buffer and each integrating capacitor stores a
threshold tap with the op-amp's offset, and then a ramp of four clock cycles. The rising clock edge
that ends the ramp strobes the comparator. The decision, the next trial code and the next reset
follow on the falling edge. A trial code is kept when the ramp has passed the threshold by the
strobe. After five trials the code is held, done rises and cal_en falls, which powers down the
replica op-amp, the comparator and the ramp string.

![calibration at tt](calibration.png)

The trials of the calibration at tt, read from the waveforms of bench cal:

<!-- generated by sundew/datasheet.py: timing -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew/spec/cal/tt`.

| Trial | Strobe after release (us) | Code tried | Replica output at the strobe (mV) | Decision |
|---|---|---|---|---|
| 1 | 6.00 | 16 | -42.2 | cleared |
| 2 | 11.00 | 8 | 62.7 | kept |
| 3 | 16.00 | 12 | 0.9 | kept |
| 4 | 21.00 | 14 | -20.9 | cleared |
| 5 | 26.00 | 13 | -9.2 | cleared |

The done output rose 26.50 us after the release of rst_n, with code 12.
<!-- end of timing -->

## Modes

The logic has three modes, set by two pins. Every characteristic above is taken in the one-shot
mode, with both pins low.

| Mode | Pins | Behaviour |
|---|---|---|
| One-shot | track = 0, manual = 0 | a search after rst_n rises, then the code is held and the replica, comparator and ramp string are off |
| Tracking | track = 1, period[1:0] | after the first search, a background search every 2^N clock cycles while the filter keeps its code; the code then moves by at most one step |
| Manual | manual = 1, code_in[4:0] | the filter's code comes from code_in, no search runs, and the replica, comparator and ramp string are off |

The filter's banks and the replica's banks have separate code buses (fcode and rcode), so the
trial codes of a search reach the replica alone. A first search, after rst_n rises or when manual
falls, applies its result to the filter at once and raises done. During a reset the filter's code is 13.

| period[1:0] | N | Period at 1 MHz |
|---|---|---|
| 0 | 6 | 64 us |
| 1 | 10 | 1.02 ms |
| 2 | 15 | 32.8 ms |
| 3 | 20 | 1.05 s |

In tracking, cal_en rises 20 cycles before each background search starts, so the replica, the
comparator and the ramp string have woken for 21.5 us when the first ramp starts, as after the
shortest reset. A background search takes 46 cycles from cal_en rising to its fall. Its result
moves the filter's code one step toward it only after four background searches in a row have given
results on the same side of the held code, and never during a search. A move that falls due
while pin hold is high waits until hold falls, and a search that gives the held code in the meantime
cancels it, so a receiver that raises hold during a packet never sees a code step in the packet.

In manual mode code_in passes through a two-stage synchroniser, and a word reaches the filter only
when two consecutive samples agree, so a word must be steady for two clock cycles and takes effect
three to four cycles after it is applied. A word whose bits change a few nanoseconds apart never
reaches the banks. done is low in manual mode. When manual falls, cal_en rises for 20 cycles and a
first search follows, whose code is applied at once. A part released from reset with manual high
never searches until manual falls. rst_n always restarts with a first search.

The whole circuit tracking at the shortest period under the 20 kHz tone of the THD row, 0.6 Vpp
differential out, from bench track: the first search sets the code, and 45 cycles later the
replica wakes for a background search in the shaded tone period, while the filter keeps its code.

![tracking at tt](track.png)

<!-- generated by sundew/datasheet.py: modes -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew/spec/track`.

| Figure | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Filter code change through a background search | codes | 0 | 0 | 0 |
| Background search's result less the first search's | codes | 0 | 0 | 0 |
| THD over the tone period holding the wake-up and search | dB | -83.1 | -81.2 | -83.7 |
| Wake-up, cal_en rising to the first ramp | us | 21.50 | 21.50 | 21.50 |
| Wake-up and search, cal_en high | us | 46.00 | 46.00 | 46.00 |
| Supply current, code held | uA | 71.6 | 70.4 | 72.9 |
| Supply current, wake-up and search | uA | 136.6 | 132.4 | 141.3 |
| Supply current, tracking at the longest period (from the two above and the duty cycle) | uA | 71.62 | 70.41 | 72.91 |
<!-- end of modes -->

## Code step under signal

Bench code_step sets the code through the manual mode and steps it by one under the 20 kHz tone of
the THD row, 0.6 Vpp differential out: from the code nearest 100 kHz to the next, and across the
largest carry, 15 to 16 and 16 to 15. Each figure is the largest difference between the output
and the steady response at the new code, taken from a run that holds the new code with the same
tone and phase, and the time to come within 3 mV (1 % of the tone's peak) of it for good. A step
from the calibrated code meets the project's limit of 8.14 mV, the largest move of the tone by one
code at any calibrated part (design notes, "Code step under a tone: limit"). The carry does not:
the c1 branches that close arrive without charge and take half of the inner nodes' swing, and
this row stands unmet in `signoff/pending`. In tracking, a receiver that raises hold during a
packet never sees a step in the packet.

<!-- generated by sundew/datasheet.py: code_step -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew/spec/code_step`.

| Figure | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Calibrated code to the next: deviation | mV | 5.71 | 7.16 | 4.44 |
| Calibrated code to the next: settled within 3 mV | us | 1.64 | 1.83 | 1.41 |
| 15 to 16: deviation | mV | 24.94 | 30.56 | 19.82 |
| 15 to 16: settled within 3 mV | us | 11.94 | 15.33 | 6.22 |
| 16 to 15: deviation | mV | 29.24 | 36.19 | 22.95 |
| 16 to 15: settled within 3 mV | us | 11.20 | 14.54 | 8.26 |
| Filter code nearest 100 kHz, where the calibrated step starts |  | 12 | 6 | 20 |
<!-- end of code_step -->

![code steps under a tone at tt](code_step.png)

## Temperature drift

The code is held after calibration, and the cutoff of a held code falls as the die warms, because
the res_high_po resistors rise by about 514 ppm/K and the MIM capacitors have no temperature term.
Bench drift calibrates the whole circuit at -20 C and at 85 C and takes the filter's cutoff at each
held code at -20, 27 and 85 C, at each corner's process, supply and passives:

<!-- generated by sundew/datasheet.py: drift -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew/spec/drift`.

| Figure | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Code calibrated at -20 C |  | 12 | 6 | 22 |
| Its cutoff at -20 C | kHz | 100.76 | 99.79 | 98.86 |
| Its cutoff at 27 C | kHz | 98.53 | 97.58 | 96.69 |
| Its cutoff at 85 C | kHz | 95.28 | 94.36 | 93.50 |
| Code calibrated at 85 C |  | 11 | 5 | 20 |
| Its cutoff at 85 C | kHz | 98.79 | 98.80 | 98.64 |
| Its cutoff at 27 C | kHz | 102.16 | 102.16 | 102.00 |
| Its cutoff at -20 C | kHz | 104.47 | 104.49 | 104.30 |
| Steepest slope of a held code's cutoff, falling as the die warms | %/K | 0.0568 | 0.0568 | 0.0569 |
<!-- end of drift -->

The slope is taken from 27 C to either end of the range, in % of the cutoff at 27 C, and is
-0.048 %/K from 27 C to -20 C at every corner. A part calibrated at one end of the range and moved
to the other can leave 94 to 106 kHz (93.48 kHz at fast_hot). In one-shot mode the part must be
recalibrated, by holding rst_n low for at least 20 us, whenever the die has moved more than 50 K
from the temperature of the last calibration. The rule keeps the cutoff within 94 to 106 kHz for
a drift of up to 0.0616 %/K, from the calibration's worst error over the corners, crossings and
mismatch samples (97.00 to 102.18 kHz), and row held_code_drift holds the drift to that figure at
the three corners (design notes, "Held code over temperature").

## Noise

The input-referred noise density at the code nearest 100 kHz, from .noise in bench noise. The shaded
band from 1 to 100 kHz is the one that the noise figure integrates.

![noise density](noise.png)

The same bench splits the output noise power from 1 to 100 kHz among the blocks, from ngspice's
noise of each device. The resistors' thermal noise sets the filter's noise. In each op-amp the
input pair and the long first-stage loads make most of its share, since the small devices that take
the common-mode correction carry a sixth of the loads' current (design notes, "Op-amp noise and the
common-mode loop").

<!-- generated by sundew/datasheet.py: noise -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew/spec/noise`.

| Figure | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Input-referred noise, 1 to 100 kHz | uVrms | 68.3 | 64.1 | 72.2 |
| Share of the output noise power, biquad1's op-amp | % | 13.7 | 12.5 | 15.3 |
| Share, biquad2's op-amp | % | 3.7 | 3.3 | 4.2 |
| Share, both op-amps | % | 17.4 | 15.8 | 19.5 |
| Share, biquad1's resistors | % | 58.8 | 60.2 | 57.2 |
| Share, biquad2's resistors | % | 23.8 | 23.9 | 23.2 |
| Share, the bench's 1 kOhm source a side | % | 0.08 | 0.07 | 0.08 |
| Share, the rest (bias, vcm, hold buffer, switches) | % | 0.00 | 0.02 | 0.00 |
<!-- end of noise -->

## Dynamic range and figure of merit

The dynamic range is the rms of the 20 kHz input tone at which THD reaches -55 dB, from the THD
sweep below, over the input-referred noise from 1 to 100 kHz. The figure of merit is
P / (N fc DR), with the dynamic range as a power ratio, P the supply power after calibration and
N the filter's order.

<!-- generated by sundew/datasheet.py: dynamic -->
Generated by `sundew/datasheet.py` from `doc/thd_sweep.csv` and `/work/ci_new/main/build/signoff/sundew/spec/noise`, `ac` and `cal` at tt.

| Figure | Value | From |
|---|---|---|
| Output swing where THD of the 20 kHz tone reaches -55 dB | 2.27 Vpp differential (+11.6 dB against the specification's tone) | `doc/thd_sweep.csv` |
| Gain at 20 kHz | 12.01 dB | bench ac, tt |
| That tone at the input | 201.4 mVrms | |
| Input-referred noise, 1 to 100 kHz | 68.33 uVrms | bench noise, tt |
| Dynamic range | 69.4 dB | |
| Supply power after calibration | 129.2 uW (71.8 uA at 1.8 V) | bench cal, tt |
| Cutoff after calibration | 98.49 kHz | bench cal, tt |
| Figure of merit P / (N fc DR), N = 4 | 0.038 fJ | |
<!-- end of dynamic -->

## Distortion against swing

THD of a 20 kHz tone at tt, with the tone set for each output swing from the gain at the chosen
code (bench thd, `make thd-sweep`). The swing is twice the amplitude of the output's fundamental. HD3 sets
the THD at small swings and grows by about 2 dB for each dB of swing, until the distortion rises
steeply at the largest swings.

![THD against swing](thd_swing.png)

<!-- generated by sundew/datasheet.py: thd -->
Generated by `sundew/datasheet.py` from `doc/thd_sweep.csv`.

The sweep (`doc/thd_sweep.csv`) ran 16 tone levels from 0 to 18 dB against the specification's tone.
Interpolated between the levels run, THD crossed -55 dB at +11.6 dB against the specification's tone, a swing of 2.27 Vpp differential.
<!-- end of thd -->

## Model

The Verilog-A model gives the filter and replica as functions of code, RC spread, comparator
offset and op-amp gain and bandwidth. Bench model_agree compares its cutoff with the transistor
filter's at equal code and corner, and bench model_mc runs the whole calibration on the model for
500 fixed-seed draws of R and C (each uniform within 20 %) and of the comparator and replica
op-amp offsets.

<!-- generated by sundew/datasheet.py: model -->
Generated by `sundew/datasheet.py` from `/work/ci_new/main/build/signoff/sundew/spec/model_agree` and `/work/ci_new/main/build/signoff/sundew/spec/model_mc`.

| Corner | Codes compared | Largest difference (%) | Residual (LSB) |
|---|---|---|---|
| tt | 5, 10, 11, 19, 28 | 0.88 (code 28) | 0.078 |
| slow_cold | 5, 6, 10, 19, 28 | 0.75 (code 28) | -0.049 |
| fast_hot | 5, 10, 19, 28 | 1.05 (code 28) | 0.250 |

Over 500 draws (model_mc at tt), the cutoff after calibration lay between 97.75 and 102.49 kHz, with a mean of 99.74 kHz and a standard deviation of 1.09 kHz, at codes 3 to 25. 0 draws fell outside 94 to 106 kHz.

![model cutoff over the draws](model_cutoff.png)
<!-- end of model -->

## Supply current

The supply current is the mean of the currents into vdd, ibias and vref from 60 to 85 us of bench
cal, after calibration, with the replica, comparator and ramp string powered down. The
characteristics table gives it over the corners and the code table at each case. Bench track
measures the current with the code held and during a background search's wake-up and search, with
the replica, comparator and ramp string on, and computes the average in tracking at the longest
period from the two and the duty cycle (table in Modes). The current in manual mode is not
measured; the same blocks are on as with the code held.

## Area

The op-amp, the capacitor banks and the comparator are drawn, and their areas are those of the
drawn cells. The rest is an estimate, since those blocks are not drawn: MIM capacitors at their
own size with the 0.84 um spacing of the drawn arrays (refdiv's two 25 by 25 um and the hold
buffer's 22 by 22 um among them), resistors at the op-amp's segment pitch with their contact
heads, and transistors by gate area, scaled by the ratio of the drawn opamp_core's area (less its
capacitors and resistors) to its own gate area. The estimate leaves out the wiring between blocks
and the calibration logic with its buffers.

<!-- generated by sundew/datasheet.py: area -->
Generated by `sundew/datasheet.py` from the report.json of `/work/ci_new/main/build/signoff/opamp`, `/work/ci_new/main/build/signoff/capbank`, `/work/ci_new/main/build/signoff/comparator` and the cells' netlists.

| Part | Area (um2) | Source |
|---|---|---|
| opamp_sense, drawn (4,308 um2), 3 placed | 12,923 | drawn, signoff's LVS |
| opamp_core, drawn (13,845 um2), 3 placed | 41,536 | drawn, signoff's LVS |
| capbank2, drawn (8,828 um2), 4 placed | 35,312 | drawn, signoff's LVS |
| capbank_rep, drawn (9,866 um2), 2 placed | 19,732 | drawn, signoff's LVS |
| capbank7, drawn (18,342 um2), 1 placed | 18,342 | drawn, signoff's LVS |
| capbank14, drawn (29,231 um2), 1 placed | 29,231 | drawn, signoff's LVS |
| comparator, drawn (3,069 um2), 1 placed | 3,069 | drawn, signoff's LVS |
| Drawn cells | 160,146 | drawn |
| MIM capacitors outside the drawn cells | 1,857 | estimate |
| res_high_po resistors, 332 segments, 18,199 um | 27,412 | estimate |
| Transistors outside the drawn cells, 457 um2 of gate | 1,937 | estimate |
| Total, without the calibration logic | 191,351 | drawn and estimate |
<!-- end of area -->

## Drawn blocks

Each drawn block has a configuration of its own with one row on it alone, at the three corners on
its extraction: the op-amp's differential phase margin in place (signoff/opamp.toml), the worst
step of capacitance between adjacent codes of any bank against the least-squares unit
(signoff/capbank.toml), and the comparator's nominal trip point (signoff/comparator.toml), beside
which the trip point's sigma over 16 mismatch samples is printed. DRC is the kit's KLayout deck and
Magic's full rules; LVS is Magic and netgen.

<!-- generated by sundew/datasheet.py: drawn -->
Generated by `sundew/datasheet.py` from the report.json of `/work/ci_new/main/build/signoff/opamp`, `/work/ci_new/main/build/signoff/capbank`, `/work/ci_new/main/build/signoff/comparator`.

| Block | Verdict | Area (um2) | DRC | LVS | Rows |
|---|---|---|---|---|---|
| opamp | PASS | opamp_sense 4,308, opamp_core 13,845 | opamp_core no violation; opamp_sense no violation | opamp_core 29 devices and 9 ports match; opamp_sense 26 devices and 4 ports match | opamp_pm_dm: 67.1923 deg (at least 60) at fast_hot; 3 values from 67.192 to 83.959 |
| capbank | PASS | capbank2 8,828, capbank_rep 9,866, capbank7 18,342, capbank14 29,231 | capbank14 no violation; capbank2 no violation; capbank7 no violation; capbank_rep no violation | capbank14 94 devices and 13 ports match; capbank2 16 devices and 14 ports match; capbank7 94 devices and 13 ports match; capbank_rep 16 devices and 9 ports match | bank_code_steps: 0.00921992 LSB (at most 0.014) at fast_hot; 3 values from 0.0068045 to 0.0092199 |
| comparator | PASS | comparator 3,069 | comparator no violation | comparator 22 devices and 7 ports match | trip_point: 0.0128051 mV (at least -1, at most 1) at tt; 3 values from 0.0090018 to 0.012805 |
<!-- end of drawn -->

![op-amp layout](opamp_layout.png)

The op-amp layout, opamp_core on the left and opamp_sense on the right, is drawn by
layout/opamp.py and plotted by `make doc/opamp_layout.png`.

![capacitor banks layout](capbank_layout.png)

The capacitor banks, capbank2, capbank7, capbank14 and capbank_rep from the left, are drawn by
layout/capbank.py and plotted by `make doc/capbank_layout.png`. Each row of an array is one unit on
one bottom-plate strip, every branch's rows mirrored about the centre row, with a dummy cell at each
row end and a dummy row at each end of the array.

![comparator layout](comparator_layout.png)

The comparator is drawn by layout/comparator.py and plotted by `make doc/comparator_layout.png`:
its input pair in two rows of common-centroid fingers with dummies, the latch and resets mirrored
about the pair's axis.

## Making this datasheet

The plots and the tables between the generator's markers are written by `make datasheet`, which
runs sundew/datasheet.py on the run folders of `signoff run signoff/sundew.toml`
(build/signoff/sundew), of `signoff run` on each drawn block's configuration (build/signoff/opamp,
build/signoff/capbank, build/signoff/comparator), of
`make crossings` (build/crossings) and on doc/thd_sweep.csv from `make thd-sweep`. It stops with
an error when a run folder or a file it needs is missing. The text outside the markers is not
generated. This version was made from the run folders of the CI job on commit 325c4ba (`bash .ci/run`
on a clean clone), the crossings recorded in doc/crossings.md, and the THD sweep:

<!-- generated by sundew/datasheet.py: runs -->
Generated by `sundew/datasheet.py` from the run folders named below.

| Run folder | Made by | Contents |
|---|---|---|
| `/work/ci_new/main/build/signoff/sundew` | a `signoff run` (verdict OPEN) | runs of ac 3, cal 51, code_edges 3, code_step 3, drift 3, flow 1, im3 1, logic 1, model_agree 3, model_mc 1, nearest 3, noise 3, recal 3, stab 6, startup 3, thd 3, track 3 |
| `/work/xing/build/crossings` | `make crossings` | 7 cases: ff_1v62_85c, ff_1v98_m20c, ff_passives_high, ss_1v62_85c, ss_passives_low, tt_1v62, tt_1v98 |
| `/work/ci_new/main/build/signoff/opamp` | `signoff run signoff/opamp.toml` (verdict PASS) | drawn areas |
| `/work/ci_new/main/build/signoff/capbank` | `signoff run signoff/capbank.toml` (verdict PASS) | drawn areas |
| `/work/ci_new/main/build/signoff/comparator` | `signoff run signoff/comparator.toml` (verdict PASS) | drawn areas |
| `doc/thd_sweep.csv` | `make thd-sweep` | THD against swing at tt |
<!-- end of runs -->
