import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sundew.measure import MeasureError, crossings, harmonic_ratios, thd_db  # noqa: E402

TONE_HZ = 20e3
TONE_PEAK_V = 0.3
CLOCK_S = 1e-6
# period[1:0] = 3, the longest background period of rtl/sundew_cal.sv
LONGEST_CYCLES = 2 ** 20
COLUMNS = ("time", "vout", "fcode", "rcode", "done", "cal_en", "rep_rst", "strobe", "ramp", "idd")


def read(run):
    path = run / "track.txt"
    if not path.exists():
        raise MeasureError("track.txt is missing")
    with open(path) as handle:
        names = handle.readline().split()
    if tuple(names) != COLUMNS:
        raise MeasureError(f"track.txt has the header {names}, not {list(COLUMNS)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise MeasureError("track.txt holds too few rows or the wrong columns")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def mean_over(t, values, start, stop):
    """Time average of a sampled record between two instants."""
    if stop <= start:
        raise MeasureError("an empty averaging window")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, values), grid) / (stop - start))


def first_after(edges, instant, what):
    later = [edge for edge in edges if edge > instant]
    if not later:
        raise MeasureError(f"no {what} after {instant * 1e6:.2f} us")
    return later[0]


def figures(waves):
    t = waves["time"]
    done = first_after(crossings(t, waves["done"], 0.5), 0.0, "rise of done")
    wake = first_after(crossings(t, waves["cal_en"], 0.5), done, "background wake-up")
    end = first_after(crossings(t, waves["cal_en"], 0.5, rising=False), wake, "end of the background search")
    ramp = first_after(crossings(t, waves["rep_rst"], 0.5, rising=False), wake, "background ramp")
    strobes = [edge for edge in crossings(t, waves["strobe"], 0.5) if wake < edge < end]

    # the first search's code, then every code that the filter sees to the end
    settled = done + CLOCK_S
    first = int(round(float(np.interp(settled, t, waves["fcode"]))))
    after = waves["fcode"][t >= settled]
    words = np.round(after)
    if np.any(np.abs(after - words) > 0.1):
        raise MeasureError("the filter's code sits between words outside its edges")
    change = int(np.max(np.abs(words - first)))
    result = int(round(float(np.interp(end + 0.2e-6, t, waves["rcode"]))))

    # whole tone periods that hold the wake-up and the search
    period = 1.0 / TONE_HZ
    start = np.floor(wake / period + 1e-9) * period
    stop = np.ceil(end / period - 1e-9) * period
    if stop > t[-1] + 1e-12:
        raise MeasureError(f"the record ends at {t[-1] * 1e6:.1f} us, before the window's end at {stop * 1e6:.1f} us")
    cycles = int(round((stop - start) / period))
    keep = t <= stop + 1e-12
    thd = thd_db(t[keep], waves["vout"][keep], TONE_HZ, cycles=cycles)
    ratios = harmonic_ratios(t[keep], waves["vout"][keep], TONE_HZ, cycles=cycles)
    window = (t >= start) & (t <= stop)
    peak = 0.5 * (np.max(waves["vout"][window]) - np.min(waves["vout"][window]))
    if abs(peak / TONE_PEAK_V - 1) > 0.03:
        raise MeasureError(f"the output tone is {peak:.4f} V peak, not within 3 % of {TONE_PEAK_V} V")

    # supply current held and searching, and tracking's average at the longest period
    idle = mean_over(t, waves["idd"], done + 5e-6, wake - 1e-6)
    active = mean_over(t, waves["idd"], wake, end)
    duty = (end - wake) / (LONGEST_CYCLES * CLOCK_S)
    average = idle + (active - idle) * duty

    return {
        "notes": [
            f"first search done at {done * 1e6:.2f} us on code {first}; background wake-up at {wake * 1e6:.2f} us, "
            f"first ramp {(ramp - wake) * 1e6:.2f} us later, {len(strobes)} strobes, search over at {end * 1e6:.2f} us "
            f"with result {result}",
            f"THD over {cycles} tone period(s) from {start * 1e6:.1f} to {stop * 1e6:.1f} us, output {peak:.4f} V peak; "
            + ", ".join(f"hd{k} {20 * np.log10(max(ratios[k], 1e-15)):.1f} dB" for k in (2, 3, 5)),
            f"supply current {idle * 1e6:.2f} uA held and {active * 1e6:.2f} uA during the wake-up and search; "
            f"the tracking average at 2^20 cycles is computed from these two and the duty cycle {duty:.2e}, "
            "not measured over a whole period",
        ],
        "code_change": change,
        "result_change": abs(result - first),
        "strobes": len(strobes),
        "wake_us": (ramp - wake) * 1e6,
        "search_us": (end - wake) * 1e6,
        "thd_db": thd,
        "idd_held_ua": idle * 1e6,
        "idd_search_ua": active * 1e6,
        "idd_track_ua": average * 1e6,
    }


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        result = figures(read(run))
    except MeasureError as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    for line in result.pop("notes"):
        print(f"note: {line}")
    formats = {"code_change": "{}", "result_change": "{}", "strobes": "{}"}
    for name, value in result.items():
        print(f"{name} = " + formats.get(name, "{:.3f}").format(value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
