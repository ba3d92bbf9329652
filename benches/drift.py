import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from sundew.measure import MeasureError, analysis_temperatures, cutoff_from_ac, held_drift  # noqa: E402
from sundew.netlist import DRAWN_WHOLE, NetlistError, at_temperature  # noqa: E402
from filter_bench import CIRCUIT, FINAL_SWEEP, refuse_schematics, run_ngspice  # noqa: E402
from nearest import calibrate  # noqa: E402
from model.fit import cpu_seconds  # noqa: E402

# the specification's temperature range and the room temperature that the slope is taken against
COLD_C = -20
ROOM_C = 27
HOT_C = 85

HELD = """\
alterparam code = {code}
reset
ac {sweep}
let hmag = abs(v(outp) - v(outn))
wrdata {data} hmag
"""


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def header_at(work, header, temp):
    try:
        text = at_temperature(Path(header).read_text(), temp)
    except NetlistError as error:
        raise SystemExit(f"drift: {error}")
    path = work / f"header_{label(temp)}.spice"
    path.write_text(text)
    return path


def check_temperature(log, temp, name, analyses=None):
    """Fail unless every analysis of the log ran at temp, and as many ran as expected."""
    try:
        temps = analysis_temperatures(log)
    except MeasureError as error:
        raise SystemExit(f"drift: {name}: {error}")
    wrong = [found for found in temps if abs(found - temp) > 1e-6]
    if wrong:
        raise SystemExit(f"drift: {name} ran an analysis at {wrong[0]:g} C, not {temp:g} C")
    if analyses is not None and len(temps) != analyses:
        raise SystemExit(f"drift: {name} ran {len(temps)} analyses, not {analyses}")


def calibrate_at(work, header, netlist, temp):
    folder = work / f"calibration_{label(temp)}"
    folder.mkdir(exist_ok=True)
    code = calibrate(folder, header_at(work, header, temp), netlist)
    check_temperature((folder / "calibration.log").read_text(), temp, f"the calibration at {temp:g} C")
    return code


def held_cutoffs(work, header, netlist, temp, codes):
    """Cutoff of the filter alone at each code, one ac sweep a code, at temp."""
    name = f"held_{label(temp)}"
    control = "set wr_singlescale\n" + "".join(
        HELD.format(code=code, sweep=FINAL_SWEEP, data=f"{name}_code{code}.txt") for code in codes
    )
    text = (
        f"filter at held codes, {temp:g} C\n"
        f".include {header_at(work, header, temp)}\n.include {netlist}\n.option klu\n"
        + CIRCUIT.format(root=ROOT)
        + ".control\n" + control + ".endc\n.end\n"
    )
    log = run_ngspice(work, name, text)
    check_temperature(log, temp, f"the filter at {temp:g} C", analyses=len(codes))
    cutoffs = {}
    for code in codes:
        path = work / f"{name}_code{code}.txt"
        if not path.exists():
            raise SystemExit(f"drift: the filter at {temp:g} C wrote no response at code {code}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2:
            raise SystemExit(f"drift: {path.name} holds other than two columns")
        try:
            cutoffs[code] = cutoff_from_ac(data[:, 0], data[:, 1])
        except MeasureError as error:
            raise SystemExit(f"drift: code {code} at {temp:g} C: {error}")
    return cutoffs


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    refuse_schematics("drift", netlist, DRAWN_WHOLE)

    held = {"cold": calibrate_at(work, header, netlist, COLD_C), "hot": calibrate_at(work, header, netlist, HOT_C)}
    codes = sorted(set(held.values()))
    temps = (COLD_C, ROOM_C, HOT_C)
    cutoffs = {temp: held_cutoffs(work, header, netlist, temp, codes) for temp in temps}

    slopes = {}
    for name, code in held.items():
        try:
            slopes[name] = held_drift(temps, [cutoffs[temp][code] for temp in temps], ROOM_C)
        except MeasureError as error:
            raise SystemExit(f"drift: code {code}: {error}")
        cold_slope, hot_slope = slopes[name]
        print(f"note: code {code} held, slope from {ROOM_C} C to {COLD_C} C {cold_slope:+.4f} %/K, "
              f"to {HOT_C} C {hot_slope:+.4f} %/K")
    drift = max(np.concatenate(list(slopes.values())), key=abs)
    print(f"note: steepest slope {drift:+.4f} %/K, the cutoff {'falling' if drift < 0 else 'rising'} as the die warms")
    print(f"note: CPU time of the bench {cpu_seconds():.1f} s")

    for name, code in held.items():
        print(f"code_{name} = {code}")
    for name, code in held.items():
        for temp in temps:
            print(f"fc_{name}_at_{label(temp)}_khz = {cutoffs[temp][code] / 1e3:.3f}")
    print(f"drift_pct_k = {abs(drift):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
