"""Calibration's code against the filter's code nearest 100 kHz, both on the transistors."""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from sundew.netlist import DRAWN_WHOLE  # noqa: E402
from filter_bench import TARGET_HZ, chosen, refuse_schematics, run_ngspice, search_deck, sweep_cutoffs  # noqa: E402
from sundew.measure import MeasureError, crossings, decision_code  # noqa: E402
from model.fit import FitError, cpu_seconds  # noqa: E402
from model.sim import code_at_target  # noqa: E402

# done rises 26.5 us after the release at 30 us; no step and no second reset in the run
READ_S = 59.5e-6
STOP_S = 60e-6
LOGIC = '"$ROOT/build/rtl/sundew_cal"'
# the trial code is read this long before its strobe, after the code has settled
TRIAL_READ_S = 0.1e-6

CALIBRATION = """\
calibration of the whole circuit, up to the code it holds
.include {header}
.include {netlist}
.param release=30u recal=1 reset_width=20u
{circuit}
.control
save v(vdd_level) v(done) v(f4) v(f3) v(f2) v(f1) v(f0) v(r4) v(r3) v(r2) v(r1) v(r0)
save v(cmp_clk) v(xdut.rep_outp) v(xdut.rep_outn)
tran 20n {stop:g} 0 100n
foreach node done f4 f3 f2 f1 f0
  let level = v($node) / v(vdd_level)
  meas tran level_$node find level at={read:g}
end
let clock = v(cmp_clk) / v(vdd_level)
let ramp = v(xdut.rep_outp) - v(xdut.rep_outn)
let bits = (v(r4) * 16 + v(r3) * 8 + v(r2) * 4 + v(r1) * 2 + v(r0)) / v(vdd_level)
set wr_singlescale
wrdata trials.txt clock ramp bits
.endc
.end
"""


def whole_circuit(pins=None):
    """The whole circuit of bench cal, with the project's paths made absolute for a deck elsewhere.

    pins drives the logic's mode pins and the input vd: one-shot calibration with no input unless given.
    """
    text = (ROOT / "benches" / "whole_circuit.inc").read_text()
    text, count = re.subn(r"^\.include cells/", f".include {ROOT}/cells/", text, flags=re.M)
    if count == 0 or LOGIC not in text:
        raise SystemExit("benches/whole_circuit.inc no longer has the includes or logic path expected")
    if pins is None:
        pins = (ROOT / "benches" / "one_shot.inc").read_text() + "vinput vd 0 0\n"
    # ngspice lowers the case of a model's string parameters, so the compiled logic is read
    # from a copy beside the deck by a path without capitals
    return text.replace(LOGIC, '"./sundew_cal"') + pins


def copy_logic(work):
    """The compiled logic beside the decks in work, where whole_circuit's deck reads it."""
    rtl = ROOT / "build" / "rtl" / "sundew_cal"
    if not rtl.exists():
        raise SystemExit(f"{rtl} is not built (make rtl)")
    shutil.copy(rtl, work / "sundew_cal")


def calibrate(work, header, netlist):
    copy_logic(work)
    text = CALIBRATION.format(header=header, netlist=netlist, circuit=whole_circuit(), stop=STOP_S, read=READ_S)
    log = run_ngspice(work, "calibration", text)
    if "Unable to open" in log:
        raise SystemExit("nearest: d_cosim could not open the compiled logic")
    levels = {}
    for node in ("done", "f4", "f3", "f2", "f1", "f0"):
        found = re.findall(rf"^level_{node}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SystemExit(f"nearest: the calibration printed no level of {node}")
        levels[node] = float(found[-1])
        if 0.1 < levels[node] < 0.9:
            raise SystemExit(f"nearest: {node} sits between the logic levels ({levels[node]:.2f} of vdd)")
    if levels["done"] < 0.5:
        raise SystemExit(f"nearest: done is still low {READ_S * 1e6:g} us into the run")
    return sum((levels[f"f{bit}"] > 0.5) << bit for bit in range(5))


def replica_trials(work):
    """Trial code on the replica's bus and differential ramp level at each strobe of the calibration."""
    data = np.loadtxt(work / "trials.txt", ndmin=2)
    if data.shape[1] != 4:
        raise SystemExit("nearest: trials.txt holds other than four columns")
    t, clock, ramp, bits = data.T
    trials = []
    for strobe in crossings(t, clock, 0.5):
        code = float(np.interp(strobe - TRIAL_READ_S, t, bits))
        if abs(code - round(code)) > 0.1:
            raise SystemExit(f"nearest: the code before the strobe at {strobe * 1e6:.2f} us is not a word")
        trials.append((int(round(code)), float(np.interp(strobe, t, ramp))))
    if len(trials) != 5:
        raise SystemExit(f"nearest: the calibration made {len(trials)} trials, not 5")
    return trials


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    refuse_schematics("nearest", netlist, DRAWN_WHOLE)

    code = calibrate(work, header, netlist)
    log = run_ngspice(work, "filter", search_deck("the filter's code nearest 100 kHz", header, netlist))
    nearest = chosen(log)
    try:
        cutoffs = sweep_cutoffs(work)
        trials = replica_trials(work)
        decision = decision_code([code for code, _ in trials], [level for _, level in trials])
        target = code_at_target(dict(enumerate(cutoffs)))
    except (MeasureError, FitError) as error:
        raise SystemExit(f"nearest: {error}")

    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour < len(cutoffs):
            offset = (cutoffs[neighbour] - TARGET_HZ) / TARGET_HZ * 100
            print(f"note: filter at code {neighbour}: {cutoffs[neighbour] / 1e3:.3f} kHz, {offset:+.2f} %")
    trial_text = ", ".join(f"{trial} at {level * 1e3:+.1f} mV" for trial, level in trials)
    print(f"note: replica trials {trial_text}")
    # the search keeps a trial below the decision, so it ends on round(target) when the
    # decision lies half a code above the filter's code at 100 kHz
    print(f"note: replica decides at code {decision:.3f}, filter at 100 kHz at code {target:.3f}")
    print(f"note: CPU time of the bench {cpu_seconds():.1f} s")
    print(f"code = {code}")
    print(f"nearest_code = {nearest}")
    print(f"code_error = {code - nearest}")
    print(f"fc_khz = {cutoffs[code] / 1e3:.3f}")
    print(f"target_code = {target:.3f}")
    print(f"residual_lsb = {decision - 0.5 - target:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
