"""Code steps by one under a 20 kHz tone, in manual mode, against the steady response at the new code."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from filter_bench import THD_OUT_PEAK, THD_TONE_HZ, chosen, refuse_schematics, run_ngspice, search_deck  # noqa: E402
from nearest import copy_logic, whole_circuit  # noqa: E402
from sundew.measure import MeasureError, step_settling, tone_residual  # noqa: E402
from sundew.netlist import DRAWN_WHOLE  # noqa: E402
from model.fit import cpu_seconds  # noqa: E402

PERIOD_S = 1 / THD_TONE_HZ
CARRY = 15
# The first word reaches the banks 2.5 us after the release, and a sine fit leaves up to 0.17 mV
# of the start-up 50 us into the run at slow_cold and 0.52 mV at ff, 1.62 V, 85 C with high
# passives (0.11 mV 55 us in), so every reference window starts 55.5 us in and must be within a
# tenth of the band of a sine. The carry's two runs step at 105.5 us and each is the other's
# reference a period earlier. The run of the calibrated code starts a code higher, steps down at
# 105.5 us and up again at 155.5 us, and is its own reference two periods earlier. A word changes
# 3.3 us before the falling clock edge at which the synchroniser hands it to the banks.
RELEASE_S = 12e-6
STEP_S = 105.5e-6
WORD_LEAD_S = 3.3e-6
WINDOW_S = 45e-6
# the band is 1 % of the tone's peak at the output; staying inside it for half a tone period
# tells a settled step from the difference between two codes' responses, which leaves any band
# narrower than itself twice a period
BAND_V = 0.01 * THD_OUT_PEAK
HOLD_S = PERIOD_S / 2
RESIDUAL_V = BAND_V / 10
PLOT_GRID_S = np.arange(1, int(round(WINDOW_S / 20e-9))) * 20e-9

TONE = """\
let hphase = cph(h)
meas ac tone_gain find hmag at = {freq}
meas ac tone_phase find hphase at = {freq}
echo "tone gain $&tone_gain phase $&tone_phase"
alterparam code = {carry}
reset
ac lin 3 {low} {high}
let hcarry = v(outp) - v(outn)
let carry_gain = abs(hcarry[1])
let carry_phase = cph(hcarry)
let carry_phase_mid = carry_phase[1]
echo "carry gain $&carry_gain phase $&carry_phase_mid"
"""

STEP = """\
code steps {words} under the tone
.include {header}
.include {netlist}
.param release={release:g} recal=1 reset_width=20u
{circuit}
.control
save v(vdd_level) v(outp) v(outn) v(f4) v(f3) v(f2) v(f1) v(f0)
tran 20n {stop:g} 0 100n
let vout = v(outp) - v(outn)
let level4 = v(f4) / v(vdd_level)
let level3 = v(f3) / v(vdd_level)
let level2 = v(f2) / v(vdd_level)
let level1 = v(f1) / v(vdd_level)
let level0 = v(f0) / v(vdd_level)
set wr_singlescale
wrdata {name}.txt vout level4 level3 level2 level1 level0
.endc
.end
"""


def manual_pins(words, amplitude, phase_deg):
    """Mode pins for manual mode, the word stepping through words[1:] from words[0], one a tone
    period from STEP_S on, and the tone on vd."""
    lines = ["* manual mode, the word stepped at the steps' times", "vtrack track 0 0", "vmanual manual 0 {vdd}",
             "vhold_rx hold 0 0", "vperiod1 period1 0 0", "vperiod0 period0 0 0"]
    for bit in range(4, -1, -1):
        levels = [(word >> bit) & 1 for word in words]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for index, level in enumerate(levels[1:]):
            change = STEP_S + index * PERIOD_S - WORD_LEAD_S
            points.append(f"{change:g} {{vdd*{levels[index]}}} {change + 5e-9:g} {{vdd*{level}}}")
        lines.append(f"vword{bit} word{bit} 0 pwl " + " ".join(points))
    lines.append(f"vtone vd 0 sin(0 {amplitude:.6g} {THD_TONE_HZ:g} 0 0 {phase_deg:.4f})")
    return "\n".join(lines) + "\n"


def tone_plan(log):
    found = re.findall(r"^tone gain (\S+) phase (\S+)", log, re.M)
    carry = re.findall(r"^carry gain (\S+) phase (\S+)", log, re.M)
    if not found or not carry:
        raise SystemExit("code_step: the search printed no gain at the tone")
    return [tuple(float(x) for x in found[-1]), tuple(float(x) for x in carry[-1])]


def step_run(work, header, netlist, words, gain, phase):
    """One run in its own ngspice process: time, differential output and the times of its steps."""
    # the output's rising zero crossing falls on each step, where the inner nodes' differential
    # swing, which leads the output by about 90 degrees, is largest
    input_phase = -math.degrees(phase) - 360 * THD_TONE_HZ * STEP_S
    pins = manual_pins(words, THD_OUT_PEAK / gain, input_phase % 360)
    name = "step_" + "_".join(str(word) for word in words)
    stop = STEP_S + (len(words) - 2) * PERIOD_S + WINDOW_S + 0.5e-6
    text = STEP.format(words=" to ".join(str(word) for word in words), header=header, netlist=netlist,
                       release=RELEASE_S, circuit=whole_circuit(pins), stop=stop, name=name)
    start = cpu_seconds()
    run_ngspice(work, name, text)
    print(f"note: CPU time of the run {name} {cpu_seconds() - start:.1f} s")
    data = np.loadtxt(work / f"{name}.txt", ndmin=2)
    if data.shape[1] != 7 or data.shape[0] < 100:
        raise SystemExit(f"code_step: {name}.txt holds {data.shape[0]} rows of {data.shape[1]} columns, not 7")
    t, vout = data[:, 0], data[:, 1]
    if t[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"code_step: {name}.txt ends at {t[-1] * 1e6:.2f} us, before {stop * 1e6:.2f} us")
    banks = (data[:, 2:] > 0.5) @ (1 << np.arange(4, -1, -1))
    return t, vout, step_times(t, banks, words)


def step_times(t, banks, words):
    """Times at which the banks' word moves through words, checked held from the first reference
    window on and changed nowhere else."""
    held = t >= STEP_S - PERIOD_S
    changes = np.nonzero(held[1:] & (banks[1:] != banks[:-1]))[0] + 1
    seen = [int(banks[held][0])] + [int(banks[i]) for i in changes]
    times = [float(t[i]) for i in changes]
    planned = [STEP_S + index * PERIOD_S for index in range(len(words) - 1)]
    if seen != list(words) or any(abs(a - b) > 0.1e-6 for a, b in zip(times, planned)):
        found = ", ".join([str(seen[0])] + [f"{word} at {time * 1e6:.3f} us" for word, time in zip(seen[1:], times)])
        raise SystemExit(f"code_step: the banks took {found}, not {' to '.join(map(str, words))} "
                         f"at {', '.join(f'{time * 1e6:g}' for time in planned)} us")
    return times


def settled(name, t, v, start, stop):
    """Largest difference from a sine at the tone over start to stop, which must be under RESIDUAL_V."""
    keep = (t >= start) & (t <= stop)
    try:
        residual = tone_residual(t[keep], v[keep], THD_TONE_HZ)
    except MeasureError as error:
        raise SystemExit(f"code_step: {name}: {error}")
    if residual > RESIDUAL_V:
        raise SystemExit(f"code_step: {name}: {residual * 1e3:.3f} mV from a sine from {start * 1e6:.1f} to "
                         f"{stop * 1e6:.1f} us, not settled to {RESIDUAL_V * 1e3:.2f} mV")
    return residual


def judge(name, stepped, step, reference, reference_step, shift):
    """Deviation and settling of a stepped run against a reference run that holds the new code
    `shift` earlier, with the deviation on the plot's grid."""
    t, vout = stepped
    t_reference, v_reference = reference
    # the reference's own step comes at the same clock edge, or a period later
    if abs(reference_step - (step - shift + PERIOD_S)) > 10e-9:
        raise SystemExit(f"code_step: {name}: the reference stepped at {reference_step * 1e6:.4f} us, "
                         f"not a period after its window")
    settled(f"{name}, run before the step", t, vout, step - HOLD_S, step - 0.5e-6)
    residual = settled(f"{name}, reference", t_reference, v_reference, step - shift, step - shift + WINDOW_S)
    try:
        deviation, settling = step_settling(t, vout, t_reference, v_reference, step, shift, WINDOW_S, BAND_V, HOLD_S)
    except MeasureError as error:
        raise SystemExit(f"code_step: {name}: {error}")
    print(f"note: {name}: step at {step * 1e6:.4f} us, deviation {deviation * 1e3:.3f} mV, settled within "
          f"{BAND_V * 1e3:.0f} mV in {settling * 1e6:.2f} us, reference {residual * 1e3:.4f} mV from a sine")
    grid = step + PLOT_GRID_S
    trace = np.interp(grid, t, vout) - np.interp(grid - shift, t_reference, v_reference)
    return deviation, settling, trace


def one_code_move(name, first, second, start, stop, shift=0.0):
    """Largest difference between two steady responses a code apart, `second` taken `shift` earlier."""
    grid = np.arange(start, stop, 20e-9)
    move = np.abs(np.interp(grid, *first) - np.interp(grid - shift, *second)).max()
    print(f"note: one code's move of the 20 kHz tone, {name}: {move * 1e3:.3f} mV")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    refuse_schematics("code_step", netlist, DRAWN_WHOLE)
    copy_logic(work)

    start = cpu_seconds()
    after = TONE.format(freq=THD_TONE_HZ, carry=CARRY, low=THD_TONE_HZ - 1e3, high=THD_TONE_HZ + 1e3)
    log = run_ngspice(work, "filter", search_deck("the filter's code nearest 100 kHz", header, netlist, after))
    code = chosen(log)
    (gain, phase), (carry_gain, carry_phase) = tone_plan(log)
    print(f"note: CPU time of the search {cpu_seconds() - start:.1f} s")
    print(f"note: gain at 20 kHz {gain:.4f} at code {code}, {carry_gain:.4f} at code {CARRY}")

    figures, traces = {}, {}
    up = step_run(work, header, netlist, (CARRY, CARRY + 1), carry_gain, carry_phase)
    down = step_run(work, header, netlist, (CARRY + 1, CARRY), carry_gain, carry_phase)
    one_code_move(f"{CARRY} and {CARRY + 1}", up[:2], down[:2], STEP_S - PERIOD_S, STEP_S - 0.5e-6)
    for label, (before, after), (run, other) in (("carry_up", (CARRY, CARRY + 1), (up, down)),
                                                 ("carry_down", (CARRY + 1, CARRY), (down, up))):
        deviation, settling, trace = judge(f"{before} to {after}", run[:2], run[2][0], other[:2], other[2][0],
                                           PERIOD_S)
        figures[label] = (deviation, settling)
        traces[f"{before}_{after}"] = trace

    # the calibrated code steps up, or from 30 to 31 at the top; at 15 the carry is that step
    low = min(code, 30)
    if low == CARRY:
        figures["calibrated"] = figures["carry_up"]
    else:
        t, vout, times = step_run(work, header, netlist, (low + 1, low, low + 1), gain, phase)
        one_code_move(f"{low} and {low + 1}", (t, vout), (t, vout), times[0] + HOLD_S, times[1] - 0.5e-6, PERIOD_S)
        deviation, settling, trace = judge(f"{low} to {low + 1}", (t, vout), times[1], (t, vout), times[0],
                                           2 * PERIOD_S)
        figures["calibrated"] = (deviation, settling)
        traces[f"{low}_{low + 1}"] = trace

    np.savetxt(work / "deviation.txt", np.column_stack([PLOT_GRID_S * 1e6] + [v * 1e3 for v in traces.values()]),
               fmt="%.6g", header="time_us " + " ".join(traces), comments="")
    for label, (deviation, settling) in figures.items():
        print(f"deviation_{label}_mv = {deviation * 1e3:.3f}")
        print(f"settle_{label}_us = {settling * 1e6:.2f}")
    worst = max(figures, key=lambda label: figures[label][0])
    print(f"note: largest deviation at the step {worst.replace('_', ' ')}")
    print(f"deviation_mv = {figures[worst][0] * 1e3:.3f}")
    print(f"settle_us = {max(settling for _, settling in figures.values()) * 1e6:.2f}")
    print(f"note: CPU time of the bench {cpu_seconds():.1f} s")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
