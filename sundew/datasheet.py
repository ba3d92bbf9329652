"""Plots and generated tables of doc/datasheet.md, from signoff's run folders.

usage: python3 -m sundew.datasheet RUNS --drawn DRAWN_RUNS... --crossings CROSSINGS --thd CSV
           [--doc DIR] [--config CONFIG]

RUNS is the folder of `signoff run signoff/sundew.toml` (build/signoff/sundew) or of
`signoff sim ... --out DIR`, with spec/BENCH/RUN/ folders; DRAWN_RUNS those of
`signoff run` on each drawn block's configuration (build/signoff/opamp and the others); CROSSINGS the folder that `make crossings` fills.
"""

import argparse
import csv
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from sundew.crossings import CrossingsError, load_config
from sundew.measure import MeasureError, cutoff_from_ac
from sundew.measure import crossings as crossings_of
from sundew.netlist import elements
from sundew.thd_sweep import SweepError, crossing, read_csv

GENERATOR = "sundew/datasheet.py"
CI_CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSINGS_CONFIG = "crossings/sundew.toml"
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")
THD_LIMIT_DB = -55.0

# label, bench, figure, unit, decimals; the typical figure is the nominal tt run, or the lowest
# of them where a bench runs more than once at a corner (stab at codes 0 and 31)
CHARACTERISTICS = (
    ("Cutoff after calibration", "cal", "fc_khz", "kHz", 2),
    ("Code found by calibration", "cal", "code", "", 0),
    ("Code frozen after reset release", "cal", "freeze_us", "us", 2),
    ("Supply current after calibration", "cal", "idd_ua", "uA", 1),
    ("Calibration's code less the filter's nearest code", "nearest", "code_error", "codes", 0),
    ("Calibration residual, replica decision against the filter's code at 100 kHz", "nearest", "residual_lsb", "LSB", 2),
    ("Gain at 10 kHz", "ac", "gain_10k_db", "dB", 2),
    ("Attenuation at 1 MHz", "ac", "atten_1m_db", "dB", 1),
    ("Worst code step against one unit, at -3 dB", "ac", "step_err_lsb", "LSB", 4),
    ("Worst code step against one unit, in the stopband at 1 MHz", "ac", "stop_step_err_lsb", "LSB", 4),
    ("Passband deviation from the ideal Butterworth at the measured cutoff", "ac", "bw_dev_db", "dB", 3),
    ("Input-referred noise, 1 to 100 kHz", "noise", "vn_in_uvrms", "uVrms", 1),
    ("THD, 20 kHz, 0.6 Vpp differential out", "thd", "thd_db", "dB", 1),
    ("IM3, 400 and 750 kHz tones, input-referred", "im3", "im3_dbc", "dBc", 1),
    ("Phase margin, biquad1 differential", "stab", "pm_bq1_dm_deg", "deg", 1),
    ("Phase margin, biquad1 common mode", "stab", "pm_bq1_cm_deg", "deg", 1),
    ("Phase margin, biquad2 differential", "stab", "pm_bq2_dm_deg", "deg", 1),
    ("Phase margin, biquad2 common mode", "stab", "pm_bq2_cm_deg", "deg", 1),
    ("Phase margin, replica differential", "stab", "pm_rep_dm_deg", "deg", 1),
    ("Phase margin, replica common mode", "stab", "pm_rep_cm_deg", "deg", 1),
    ("Phase margin, hold buffer of the open c2 plates", "stab", "pm_hold_deg", "deg", 1),
    ("Gate voltage of a branch's two switches, margin under the channel in a code step", "code_edges",
     "overlap_margin_v", "V", 2),
    ("Output common modes, vcm and the hold node settled after the supply ramp", "startup", "settle_us", "us", 2),
    ("Code change on recalibration after a 20 us reset", "recal", "code_change", "codes", 0),
    ("Code frozen after the second reset release", "recal", "freeze_second_us", "us", 2),
    ("Filter code change through a background search, tracking at the shortest period", "track", "code_change",
     "codes", 0),
    ("THD, 20 kHz, 0.6 Vpp out, over a background search and its wake-up", "track", "thd_db", "dB", 1),
    ("Steepest slope of a held code's cutoff over temperature", "drift", "drift_pct_k", "%/K", 4),
    ("Largest deviation after a one-code step under a 20 kHz tone, manual mode", "code_step", "deviation_mv", "mV", 2),
)
MODEL_CHARACTERISTICS = (
    ("Model against transistors, cutoff at equal code", "model_agree", "fc_err_pct", "%", 2),
    ("Model calibration residual", "model_agree", "residual_lsb", "LSB", 2),
    ("Model cutoff over the draws of model_mc, largest deviation", "model_mc", "fc_dev_max_pct", "%", 2),
)
DRAWS_COLUMNS = ("draw", "r_scale", "c_scale", "vos_cmp_mv", "vos_rep_mv", "code", "fc_khz")
AGREE_COLUMNS = ("code", "fc_transistor_khz", "fc_model_khz", "err_pct")
WAVE_COLUMNS = ("time", "rst_n", "cmp_clk", "rep_rst", "cmp_q", "done", "r4", "r3", "r2", "r1", "r0",
                "rep_outp", "rep_outn")
# bench noise's breakdown of the output noise power from 1 to 100 kHz
NOISE_FIGURES = (
    ("Input-referred noise, 1 to 100 kHz", "vn_in_uvrms", "uVrms", 1),
    ("Share of the output noise power, biquad1's op-amp", "noise_share_op1_pct", "%", 1),
    ("Share, biquad2's op-amp", "noise_share_op2_pct", "%", 1),
    ("Share, both op-amps", "noise_share_opamps_pct", "%", 1),
    ("Share, biquad1's resistors", "noise_share_res1_pct", "%", 1),
    ("Share, biquad2's resistors", "noise_share_res2_pct", "%", 1),
    ("Share, the bench's 1 kOhm source a side", "noise_share_source_pct", "%", 2),
    ("Share, the rest (bias, vcm, hold buffer, switches)", "noise_share_rest_pct", "%", 2),
)
# the figure of merit's order and the tone of the THD sweep
FILTER_ORDER = 4
THD_TONE_HZ = 20e3
STEP_AT_US = 90.0
# bench code_step's settling band, 1 % of the tone's 0.3 V peak
CODE_STEP_BAND_MV = 3.0


class DatasheetError(ValueError):
    pass


# run folders

def run_folders(root, bench):
    """Run folders of a bench under ROOT/spec/BENCH; a bench with none fails."""
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: no run of bench {bench} under {root}")
    runs = [path for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise DatasheetError(f"{folder} holds no run folder")
    return runs


def parse_run_name(name, corners):
    """Corner, moves (code, vdd, temp, other parameters) and sample number of a run folder's name."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise DatasheetError(f"run folder {name} names no known corner")
    corner = max(matches, key=len)
    rest = name[len(corner):]
    pairs = re.findall(r"_([a-z][a-z0-9_]*?)_(-?\d+(?:\.\d+)?)(?=_|$)", rest)
    if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
        raise DatasheetError(f"run folder {name}: cannot read '{rest}' as settings")
    moves = {key: value for key, value in pairs if key != "sample"}
    sample = next((int(value) for key, value in pairs if key == "sample"), None)
    return corner, moves, sample


def figures(run):
    """Every 'name = number' that a run printed in its logs; the last of a name counts."""
    found = {}
    read = False
    for name in LOGS:
        path = Path(run) / name
        if path.is_file():
            read = True
            for key, value in FIGURE_LINE.findall(path.read_text(errors="replace")):
                found[key] = float(value)
    if not read:
        raise DatasheetError(f"{run} holds no log ({', '.join(LOGS)})")
    return found


def netlist_view(root):
    """How a run folder simulated the blocks: the drawn cells' extraction or schematic, and the rest."""
    from sundew.netlist import DRAWN_WHOLE

    folder = Path(root) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    schematics = sorted(path.name.split(".")[0] for path in folder.glob("*.schematic.spice"))
    others = " and the other blocks' schematics" if [name for name in schematics if name not in DRAWN_WHOLE] else ""
    drawn = [name for name in schematics if name in DRAWN_WHOLE]
    if drawn:
        return f"the transistors, with the schematics of {', '.join(drawn)}{others}"
    core = folder / "opamp_core.spice"
    if core.is_file() and "extracted" in core.read_text(errors="replace").partition("\n")[0]:
        return f"the transistors, with the drawn cells' extraction{others}"
    raise DatasheetError(f"{folder} holds no netlist of opamp_core")


def label(corner, moves, sample, case=None):
    words = [case or corner]
    words += [f"{key} {value}" for key, value in moves.items() if case is None or key not in ("vdd", "temp")]
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


class Source:
    """One root of run folders: signoff's CI corners, or one crossing case."""

    def __init__(self, root, corners, case=None, bench_root=None):
        self.root = Path(root)
        self.corners = corners
        self.case = case
        self.bench_root = bench_root

    def root_for(self, bench):
        return self.root / bench if self.bench_root else self.root

    def has(self, bench):
        return (self.root_for(bench) / "spec" / bench).is_dir()

    def values(self, bench, figure):
        """(value, where, sample) of a figure over this source's runs of a bench."""
        out = []
        for run in run_folders(self.root_for(bench), bench):
            corner, moves, sample = parse_run_name(run.name, self.corners)
            found = figures(run)
            if figure in found:
                out.append((found[figure], label(corner, moves, sample, self.case), corner, sample))
        return out


def crossing_sources(folder, corners):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: run make crossings")
    cases = [path for path in sorted(folder.iterdir()) if path.is_dir()]
    if not cases:
        raise DatasheetError(f"{folder} holds no crossing case")
    return [Source(case, corners, case=case.name, bench_root=True) for case in cases]


# readers of the files the benches leave

def read_table(path, columns, names=None):
    """A whitespace or comma table of numbers with `columns` columns; a header line when names are given."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if names is not None:
        if not lines:
            raise DatasheetError(f"{path} is empty")
        header = [word for word in re.split(r"[,\s]+", lines[0].strip()) if word]
        if tuple(header) != tuple(names):
            raise DatasheetError(f"{path}: header {header} is not {list(names)}")
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 2 if names is not None else 1):
        cells = [cell for cell in re.split(r"[,\s]+", line.strip()) if cell]
        if len(cells) != columns:
            raise DatasheetError(f"{path} line {number}: {len(cells)} fields, not {columns}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: a field is not a number") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds nan or inf")
    return data


def read_response(run):
    """Frequency and differential gain magnitude at the chosen code (filter_bench.py's ac.txt)."""
    data = read_table(Path(run) / "ac.txt", 2)
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
        raise DatasheetError(f"{run}/ac.txt: frequencies do not rise or a magnitude is not positive")
    return data[:, 0], data[:, 1]


def read_noise(run):
    """Frequency and input-referred noise density in V per root hertz (filter_bench.py's noise.txt)."""
    data = read_table(Path(run) / "noise.txt", 2)
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise DatasheetError(f"{run}/noise.txt: frequencies do not rise or a density is negative")
    return data[:, 0], data[:, 1]


def read_step(run):
    """Time, differential input and output of cal's step record (cal_step.txt)."""
    data = read_table(Path(run) / "cal_step.txt", 3)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{run}/cal_step.txt: time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def read_waves(run):
    """Calibration waveforms of cal (cal_wave.txt), by name."""
    data = read_table(Path(run) / "cal_wave.txt", len(WAVE_COLUMNS), WAVE_COLUMNS)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{run}/cal_wave.txt: time does not rise")
    return {name: data[:, index] for index, name in enumerate(WAVE_COLUMNS)}


def read_code_steps(run):
    """Time after the step and, for each step of bench code_step, the output less the steady response
    at its new code, in mV (deviation.txt, one column a step named BEFORE_AFTER)."""
    path = Path(run) / "deviation.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if len(header) < 2 or header[0] != "time_us" or not all(re.fullmatch(r"\d+_\d+", name) for name in header[1:]):
        raise DatasheetError(f"{path}: header {header} is not time_us followed by the steps")
    data = read_table(path, len(header), header)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not rise")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(header[1:], 1)}


def read_csv_table(path, names):
    """Rows of a CSV with exactly these columns, every field a number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(cell.strip() for cell in header) != tuple(names):
            raise DatasheetError(f"{path}: header {header} is not {list(names)}")
        rows = []
        for number, cells in enumerate(reader, 2):
            if not cells:
                continue
            if len(cells) != len(names):
                raise DatasheetError(f"{path} line {number}: {len(cells)} fields, not {len(names)}")
            try:
                rows.append({name: float(cell) for name, cell in zip(names, cells)})
            except ValueError:
                raise DatasheetError(f"{path} line {number}: a field is not a number") from None
    if not rows:
        raise DatasheetError(f"{path} holds no row")
    for row in rows:
        if not all(np.isfinite(value) for value in row.values()):
            raise DatasheetError(f"{path} holds nan or inf")
    return rows


def read_draws(path):
    """model_mc's draws: R and C scale, offsets, code found and cutoff of each draw."""
    rows = read_csv_table(path, DRAWS_COLUMNS)
    for row in rows:
        if not 0 <= row["code"] <= 31 or row["fc_khz"] <= 0:
            raise DatasheetError(f"{path}: draw {row['draw']:.0f} has code {row['code']} or cutoff {row['fc_khz']}")
    return rows


def read_agree(path):
    """model_agree's comparison at one corner: cutoff of transistors and model at each code."""
    rows = read_csv_table(path, AGREE_COLUMNS)
    for row in rows:
        error = 100 * abs(row["fc_model_khz"] - row["fc_transistor_khz"]) / row["fc_transistor_khz"]
        if abs(error - abs(row["err_pct"])) > 0.01 + 0.001 * error:
            raise DatasheetError(f"{path}: code {row['code']:.0f} gives err_pct {row['err_pct']}, not {error:.3f}")
    return rows


def read_residual(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = re.fullmatch(r"\s*residual_lsb\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*", path.read_text())
    if not found:
        raise DatasheetError(f"{path} is not one line 'residual_lsb = X'")
    return float(found.group(1))


def read_drawn_areas(root):
    """Drawn area of each cell of one analog configuration, from signoff's report of its run."""
    path = Path(root) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run on the drawn block's configuration")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    areas = {}
    for name, value in report.get("figures", {}).items():
        if name.endswith(".area_um2"):
            if not isinstance(value, (int, float)) or value <= 0:
                raise DatasheetError(f"{path} gives no area for {name[:-len('.area_um2')]}")
            areas[name[:-len(".area_um2")]] = float(value)
    if not areas:
        raise DatasheetError(f"{path} gives no drawn area")
    return areas, report.get("verdict", "unknown")


def drawn_areas(roots):
    """Drawn areas of every cell over the configurations' run folders, with each folder's verdict."""
    areas, verdicts = {}, {}
    for root in roots:
        found, verdicts[str(root)] = read_drawn_areas(root)
        for cell, area in found.items():
            if cell in areas:
                raise DatasheetError(f"{cell} has a drawn area in two run folders")
            areas[cell] = area
    for cell in ("opamp_core", "opamp_sense"):
        if cell not in areas:
            raise DatasheetError(f"no run folder gives a drawn area for {cell}")
    return areas, verdicts


# calibration events

def calibration_events(waves):
    """Release, each strobe with the trial code and the comparator's answer, and done."""
    t = waves["time"]
    level = 0.5 * max(np.max(waves["rst_n"]), np.max(waves["cmp_clk"]), np.max(waves["r4"]))
    if level <= 0:
        raise DatasheetError("calibration waveforms never rise")
    release = crossings_of(t, waves["rst_n"], level)
    done = crossings_of(t, waves["done"], level)
    if not release or not done:
        raise DatasheetError("calibration waveforms hold no rst_n release or no rise of done")
    trials = []
    for strobe in crossings_of(t, waves["cmp_clk"], level):
        before = strobe - 0.1e-6
        code = sum(int(np.interp(before, t, waves[f"r{bit}"]) > level) << bit for bit in range(5))
        answer = int(np.interp(strobe + 0.3e-6, t, waves["cmp_q"]) > level)
        ramp = float(np.interp(strobe, t, waves["rep_outp"] - waves["rep_outn"]))
        trials.append({"strobe": strobe, "code": code, "answer": answer, "ramp": ramp})
    if not trials:
        raise DatasheetError("calibration waveforms hold no strobe")
    final = sum(int(np.interp(done[0] + 0.2e-6, t, waves[f"r{bit}"]) > level) << bit for bit in range(5))
    return {"release": release[0], "done": done[0], "trials": trials, "code": final}


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save(figure, path, made_from):
    """Write a plot as a 128-colour PNG whose text chunk names this generator and its runs."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {GENERATOR} from {made_from}")
    image.save(path, format="PNG", optimize=True, pnginfo=info)


def corner_runs(root, bench):
    """The nominal run folder of each CI corner, in the order tt, slow_cold, fast_hot."""
    runs = {}
    for run in run_folders(root, bench):
        if run.name in CI_CORNERS:
            runs[run.name] = run
    missing = [corner for corner in CI_CORNERS if corner not in runs]
    if missing:
        raise DatasheetError(f"{Path(root) / 'spec' / bench} has no run at {', '.join(missing)}")
    return [(corner, runs[corner]) for corner in CI_CORNERS]


def plot_response(root, out):
    plt = _pyplot()
    figure, (whole, near) = plt.subplots(1, 2, figsize=(8, 5), gridspec_kw={"width_ratios": [1.4, 1]})
    for index, (corner, run) in enumerate(corner_runs(root, "ac")):
        freq, mag = read_response(run)
        code = figures(run).get("code")
        try:
            fc = cutoff_from_ac(freq, mag)
        except MeasureError as error:
            raise DatasheetError(f"{run}/ac.txt: {error}") from None
        text = f"{corner}, code {code:.0f}, {fc / 1e3:.1f} kHz" if code is not None else corner
        style = {"color": ("C0", "C1", "C2")[index], "linestyle": ("-", "--", ":")[index]}
        whole.semilogx(freq, 20 * np.log10(mag), label=text, **style)
        near.semilogx(freq, 20 * np.log10(mag), **style)
    whole.set_xlim(1e3, 10e6)
    whole.set_ylim(-90, 20)
    near.set_xlim(30e3, 300e3)
    near.set_ylim(-20, 15)
    near.xaxis.set_minor_formatter(plt.NullFormatter())
    near.set_xticks([30e3, 50e3, 100e3, 200e3, 300e3], ["30k", "50k", "100k", "200k", "300k"])
    for axis in (whole, near):
        axis.axvline(100e3, color="0.5", linestyle=":", linewidth=1)
        axis.set_xlabel("frequency (Hz)")
    whole.set_ylabel("differential gain (dB)")
    whole.legend(loc="lower left")
    figure.suptitle("Response at the code nearest 100 kHz (bench ac)")
    save(figure, out, f"{root}/spec/ac")


def plot_step(root, out):
    plt = _pyplot()
    run = Path(root) / "spec" / "cal" / "tt"
    t, vin, vout = read_step(run)
    keep = t >= (STEP_AT_US - 2) * 1e-6
    if keep.sum() < 10:
        raise DatasheetError(f"{run}/cal_step.txt ends before the input step")
    figure, axis = plt.subplots(figsize=(8, 5))
    x = (t[keep] - STEP_AT_US * 1e-6) * 1e6
    axis.plot(x, (vin[keep] - vin[keep][0]) * 1e3, label="input, differential")
    axis.plot(x, (vout[keep] - vout[keep][0]) * 1e3, label="output, differential")
    axis.set_xlabel(f"time after the input step (us)")
    axis.set_ylabel("change (mV)")
    axis.set_title("Step response after calibration, tt (bench cal)")
    axis.legend(loc="lower right")
    save(figure, out, f"{run}")


def plot_code_step(root, out, band_mv, limit_mv):
    plt = _pyplot()
    run = Path(root) / "spec" / "code_step" / "tt"
    t, steps = read_code_steps(run)
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.axhspan(-band_mv, band_mv, color="0.88", label=f"settling band, {band_mv:g} mV")
    for name, deviation in steps.items():
        before, after = name.split("_")
        axis.plot(t, deviation, label=f"{before} to {after}")
    for sign in (1, -1):
        axis.axhline(sign * limit_mv, color="C3", linestyle="--", linewidth=1,
                     label=f"row code_step, {limit_mv:g} mV" if sign > 0 else None)
    axis.set_xlim(0, t[-1])
    axis.set_xlabel("time after the step (us)")
    axis.set_ylabel("output less the steady response at the new code (mV)")
    axis.set_title("Code stepped by one under a 20 kHz tone, 0.6 Vpp out, tt (bench code_step)")
    axis.legend(loc="lower right")
    save(figure, out, f"{run}")


def plot_calibration(root, out):
    plt = _pyplot()
    run = Path(root) / "spec" / "cal" / "tt"
    waves = read_waves(run)
    events = calibration_events(waves)
    t = (waves["time"] - events["release"]) * 1e6
    supply = max(np.max(waves["rst_n"]), 1e-3)
    figure, axes = plt.subplots(3, 1, figsize=(8, 5), sharex=True,
                                gridspec_kw={"height_ratios": [1.3, 1, 1.2]})
    axes[0].plot(t, (waves["rep_outp"] - waves["rep_outn"]) * 1e3, color="C0")
    axes[0].axhline(0, color="0.5", linewidth=0.8)
    axes[0].set_ylabel("replica\noutp - outn (mV)")
    for trial in events["trials"]:
        x = (trial["strobe"] - events["release"]) * 1e6
        axes[0].annotate(f"{trial['code']}: {'kept' if trial['answer'] else 'cleared'}", (x, trial["ramp"] * 1e3),
                         textcoords="offset points", xytext=(-4, 6), fontsize=7, ha="right")
    controls = (("cmp_clk", "strobe"), ("rep_rst", "reset"), ("cmp_q", "cmp_q"), ("done", "done"))
    for index, (name, text) in enumerate(controls):
        axes[1].plot(t, waves[name] / supply * 0.8 + 1.2 * (len(controls) - 1 - index), color=f"C{index + 1}")
    axes[1].set_yticks([1.2 * (len(controls) - 1 - index) + 0.4 for index in range(len(controls))])
    axes[1].set_yticklabels([text for _, text in controls])
    for index, bit in enumerate(range(4, -1, -1)):
        axes[2].plot(t, waves[f"r{bit}"] / supply * 0.8 + 1.2 * (4 - index), color="C5")
    axes[2].set_yticks([1.2 * (4 - index) + 0.4 for index in range(5)])
    axes[2].set_yticklabels([f"rcode[{bit}]" for bit in range(4, -1, -1)])
    for axis in axes:
        axis.axvline((events["done"] - events["release"]) * 1e6, color="0.4", linestyle=":", linewidth=1)
    axes[2].set_xlabel("time after rst_n release (us)")
    axes[0].set_title(f"Calibration at tt (bench cal): code {events['code']}, done "
                      f"{(events['done'] - events['release']) * 1e6:.2f} us after release")
    save(figure, out, f"{run}")
    return events


TRACK_COLUMNS = ("time", "vout", "fcode", "rcode", "done", "cal_en", "rep_rst", "strobe", "ramp", "idd")


def read_track(run):
    data = read_table(Path(run) / "track.txt", len(TRACK_COLUMNS), names=TRACK_COLUMNS)
    return {name: data[:, index] for index, name in enumerate(TRACK_COLUMNS)}


def plot_track(root, out):
    plt = _pyplot()
    run = Path(root) / "spec" / "track" / "tt"
    waves = read_track(run)
    t = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [1.3, 1, 1]})
    axes[0].plot(t, waves["vout"], color="C0")
    axes[0].set_ylabel("output\noutp - outn (V)")
    axes[1].plot(t, waves["ramp"] * 1e3, color="C1", label="replica outp - outn (mV)")
    axes[1].plot(t, waves["cal_en"] * 100, color="C3", linewidth=0.9, label="cal_en (x100)")
    axes[1].set_ylabel("replica (mV)")
    axes[1].legend(loc="upper left", fontsize=7)
    axes[2].step(t, np.round(waves["rcode"]), where="post", color="C4", label="rcode, replica")
    axes[2].step(t, np.round(waves["fcode"]), where="post", color="C2", linewidth=1.6, label="fcode, filter")
    axes[2].set_ylabel("code")
    axes[2].legend(loc="upper left", fontsize=7)
    axes[2].set_xlabel("time (us)")
    wake = t[np.argmax((waves["cal_en"] > 0.5) & (waves["done"] > 0.5))]
    for axis in axes:
        axis.axvspan(np.floor(wake / 50) * 50, np.floor(wake / 50) * 50 + 50, color="0.92", zorder=0)
    axes[0].set_title("Tracking at the shortest period, tt (bench track), a background search shaded")
    save(figure, out, f"{run}")


def plot_noise(root, out):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(8, 5))
    for corner, run in corner_runs(root, "noise"):
        freq, density = read_noise(run)
        total = figures(run).get("vn_in_uvrms")
        text = f"{corner}, {total:.1f} uVrms in 1 to 100 kHz" if total is not None else corner
        axis.loglog(freq, density * 1e9, label=text)
    axis.axvspan(1e3, 100e3, color="0.9", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise density, .noise at the code nearest 100 kHz (bench noise)")
    axis.legend(loc="upper right")
    save(figure, out, f"{root}/spec/noise")


def plot_thd(points, out, source):
    plt = _pyplot()
    points = sorted(points, key=lambda point: point["tone_db"])
    swing = [point["swing_vpp"] for point in points]
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.plot(swing, [point["thd_db"] for point in points], "o-", label="THD")
    axis.plot(swing, [point["hd3_db"] for point in points], "s--", markersize=3, label="HD3")
    axis.plot(swing, [point["hd2_db"] for point in points], "^:", markersize=3, label="HD2")
    axis.axhline(THD_LIMIT_DB, color="C3", linewidth=1, label="limit, -55 dB")
    axis.axvline(0.6, color="0.5", linestyle=":", linewidth=1)
    found = crossing(points, THD_LIMIT_DB)
    if found:
        axis.plot([found[1]], [THD_LIMIT_DB], "kx", markersize=8,
                  label=f"crossing, {found[1]:.2f} Vpp ({found[0]:+.1f} dB)")
    axis.set_xlabel("output swing, differential (Vpp)")
    axis.set_ylabel("against the tone (dB)")
    axis.set_title("THD of a 20 kHz tone against output swing, tt (make thd-sweep)")
    axis.legend(loc="lower right")
    save(figure, out, source)
    return found


def plot_model(draws, out, source):
    plt = _pyplot()
    fc = np.array([row["fc_khz"] for row in draws])
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.hist(fc, bins=np.arange(np.floor(fc.min()) - 0.5, np.ceil(fc.max()) + 1, 0.5), color="C0")
    for limit in (94, 106):
        axis.axvline(limit, color="C3", linewidth=1)
    axis.set_xlabel("cutoff after calibration (kHz)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model cutoff over {len(draws)} draws of R, C and offsets (bench model_mc)")
    save(figure, out, source)


# tables

def row_limit(rows, name):
    """The one limit of a row of the configuration, its max or else its min."""
    for row in rows:
        if row.get("name") == name:
            for key in ("max", "min"):
                if key in row:
                    return float(row[key])
            raise DatasheetError(f"row {name} has no limit")
    raise DatasheetError(f"no row {name} in the configuration")


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def number(value, decimals):
    return f"{value:.{decimals}f}"


def limit_text(rows, bench, figure):
    texts = []
    for row in rows:
        if row.get("figure") != f"{bench}.{figure}":
            continue
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}"
        elif low is not None:
            text = f"at least {low:g}"
        else:
            text = f"at most {high:g}"
        if row.get("stretch"):
            text += " (stretch)"
        if text not in texts:
            texts.append(text)
    return ", ".join(texts)


def characteristic(entry, ci, crossings, rows):
    """Least, typical and greatest of one figure, with where each was found and the runs behind them."""
    name, bench, figure, unit, decimals = entry
    values, counts = [], []
    ci_values = ci.values(bench, figure)
    if not ci_values:
        raise DatasheetError(f"no run of {bench} under {ci.root} printed {figure}")
    values += [(value, where) for value, where, _, _ in ci_values]
    nominal = [item for item in ci_values if item[3] is None]
    samples = len(ci_values) - len(nominal)
    counts.append(plural(len({item[2] for item in nominal}), "corner") + (f", {plural(samples, 'sample')}" if samples else ""))
    crossing_count, crossing_samples = 0, 0
    for source in crossings:
        if source.has(bench):
            found = source.values(bench, figure)
            values += [(value, where) for value, where, _, _ in found]
            crossing_count += 1
            crossing_samples += sum(1 for item in found if item[3] is not None)
    if crossing_count:
        counts.append(f"crossings, {plural(crossing_count, 'case')}"
                      + (f", {plural(crossing_samples, 'sample')}" if crossing_samples else ""))
    typical = [value for value, _, corner, sample in ci_values if corner == "tt" and sample is None]
    if not typical:
        raise DatasheetError(f"bench {bench} has no nominal run at tt under {ci.root}")
    least = min(values, key=lambda item: item[0])
    greatest = max(values, key=lambda item: item[0])
    return {
        "name": name,
        "unit": unit,
        "least": f"{number(least[0], decimals)} ({least[1]})",
        "typical": number(min(typical), decimals),
        "greatest": f"{number(greatest[0], decimals)} ({greatest[1]})",
        "limit": limit_text(rows, bench, figure),
        "runs": f"{bench}: " + "; ".join(counts),
    }


def characteristics_table(ci, crossings, rows, entries, view):
    lines = [
        f"Every figure is from {view}, unless its row says the model.",
        "",
        "| Characteristic | Least | Typical | Greatest | Unit | Limit | Runs |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        item = characteristic(entry, ci, crossings, rows)
        lines.append(f"| {item['name']} | {item['least']} | {item['typical']} | {item['greatest']} | "
                     f"{item['unit']} | {item['limit']} | {item['runs']} |")
    return lines


def conditions(corner, moves, corners):
    settings = corners[corner]
    vdd = float(moves.get("vdd", settings["vdd"]))
    temp = float(moves.get("temp", settings["temp"]))
    return settings.get("process", "tt"), vdd, temp, settings.get("res", "typical")


def nearest_figures(root, corner, corners):
    """Calibration's code less the filter's nearest, and the residual, from bench nearest at a corner."""
    if not (Path(root) / "spec" / "nearest").is_dir():
        return "not run", "not run"
    runs = [run for run in run_folders(root, "nearest") if parse_run_name(run.name, corners)[0] == corner]
    if len(runs) != 1:
        raise DatasheetError(f"{root}/spec/nearest holds {len(runs)} runs at {corner}, not one")
    found = figures(runs[0])
    for key in ("code_error", "residual_lsb"):
        if key not in found:
            raise DatasheetError(f"{runs[0]} printed no {key}")
    return f"{found['code_error']:.0f}", f"{found['residual_lsb']:+.2f}"


def code_row(name, cal_root, ac_root, nearest_root, corner, corners):
    """One line of the code table: the nominal cal run and its samples at a corner, ac's nearest code
    and bench nearest's comparison of the two."""
    cal = [(run, *parse_run_name(run.name, corners)) for run in run_folders(cal_root, "cal")]
    cal = [item for item in cal if item[1] == corner]
    nominal = [item for item in cal if item[3] is None]
    if len(nominal) != 1:
        raise DatasheetError(f"{cal_root}/spec/cal holds {len(nominal)} nominal runs at {corner}, not one")
    run, _, moves, _ = nominal[0]
    found = figures(run)
    for key in ("code", "fc_khz", "freeze_us", "idd_ua"):
        if key not in found:
            raise DatasheetError(f"{run} printed no {key}")
    nearest = "not run"
    if (Path(ac_root) / "spec" / "ac").is_dir():
        ac_runs = [r for r in run_folders(ac_root, "ac") if parse_run_name(r.name, corners)[0] == corner]
        codes = sorted({figures(r).get("code") for r in ac_runs} - {None})
        nearest = ", ".join(f"{code:.0f}" for code in codes) or "none printed"
    samples = [figures(item[0]) for item in cal if item[3] is not None]
    process, vdd, temp, passives = conditions(corner, moves, corners)
    if samples:
        cutoffs = [sample["fc_khz"] for sample in samples if "fc_khz" in sample]
        if len(cutoffs) != len(samples):
            raise DatasheetError(f"a mismatch sample of cal under {cal_root} printed no cutoff")
        codes = sorted({int(sample["code"]) for sample in samples if "code" in sample})
        spread = f"{min(cutoffs):.2f} to {max(cutoffs):.2f} ({len(samples)})"
        sample_codes = ", ".join(str(code) for code in codes)
    else:
        spread, sample_codes = "not run", ""
    error, residual = nearest_figures(nearest_root, corner, corners)
    return (f"| {name} | {process} | {vdd:g} | {temp:g} | {passives} | {found['code']:.0f} | {nearest} | "
            f"{error} | {residual} | {found['fc_khz']:.2f} | {found['freeze_us']:.2f} | {found['idd_ua']:.1f} | {spread} | {sample_codes} |")


def codes_table(ci, crossings, corners):
    lines = [
        "| Case | Process | Supply (V) | Temperature (C) | Passives | Code | Filter's nearest code (ac) | "
        "Code less the filter's nearest (nearest) | Residual (LSB, nearest) | "
        "Cutoff (kHz) | Freeze (us) | Supply current (uA) | Mismatch cutoff (kHz, samples) | Mismatch codes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CI_CORNERS:
        lines.append(code_row(corner, ci.root, ci.root, ci.root, corner, corners))
    for source in crossings:
        if not source.has("cal"):
            raise DatasheetError(f"crossing case {source.case} has no cal run")
        names = {parse_run_name(run.name, corners)[0] for run in run_folders(source.root_for("cal"), "cal")}
        if len(names) != 1:
            raise DatasheetError(f"crossing case {source.case} ran cal at {len(names)} corners, not one")
        lines.append(code_row(source.case, source.root_for("cal"), source.root_for("ac"), source.root_for("nearest"),
                              names.pop(), corners))
    return lines


def timing_table(events):
    lines = [
        "| Trial | Strobe after release (us) | Code tried | Replica output at the strobe (mV) | Decision |",
        "|---|---|---|---|---|",
    ]
    for index, trial in enumerate(events["trials"], 1):
        lines.append(f"| {index} | {(trial['strobe'] - events['release']) * 1e6:.2f} | {trial['code']} | "
                     f"{trial['ramp'] * 1e3:.1f} | {'kept' if trial['answer'] else 'cleared'} |")
    lines.append("")
    lines.append(f"The done output rose {(events['done'] - events['release']) * 1e6:.2f} us after the release of rst_n, "
                 f"with code {events['code']}.")
    return lines


TRACK_FIGURES = (
    ("Filter code change through a background search", "code_change", "codes", 0),
    ("Background search's result less the first search's", "result_change", "codes", 0),
    ("THD over the tone period holding the wake-up and search", "thd_db", "dB", 1),
    ("Wake-up, cal_en rising to the first ramp", "wake_us", "us", 2),
    ("Wake-up and search, cal_en high", "search_us", "us", 2),
    ("Supply current, code held", "idd_held_ua", "uA", 1),
    ("Supply current, wake-up and search", "idd_search_ua", "uA", 1),
    ("Supply current, tracking at the longest period (from the two above and the duty cycle)",
     "idd_track_ua", "uA", 2),
)

DRIFT_FIGURES = (
    ("Code calibrated at -20 C", "code_cold", "", 0),
    ("Its cutoff at -20 C", "fc_cold_at_m20_khz", "kHz", 2),
    ("Its cutoff at 27 C", "fc_cold_at_27_khz", "kHz", 2),
    ("Its cutoff at 85 C", "fc_cold_at_85_khz", "kHz", 2),
    ("Code calibrated at 85 C", "code_hot", "", 0),
    ("Its cutoff at 85 C", "fc_hot_at_85_khz", "kHz", 2),
    ("Its cutoff at 27 C", "fc_hot_at_27_khz", "kHz", 2),
    ("Its cutoff at -20 C", "fc_hot_at_m20_khz", "kHz", 2),
    ("Steepest slope of a held code's cutoff, falling as the die warms", "drift_pct_k", "%/K", 4),
)

CODE_STEP_FIGURES = (
    ("Calibrated code to the next: deviation", "deviation_calibrated_mv", "mV", 2),
    ("Calibrated code to the next: settled within 3 mV", "settle_calibrated_us", "us", 2),
    ("15 to 16: deviation", "deviation_carry_up_mv", "mV", 2),
    ("15 to 16: settled within 3 mV", "settle_carry_up_us", "us", 2),
    ("16 to 15: deviation", "deviation_carry_down_mv", "mV", 2),
    ("16 to 15: settled within 3 mV", "settle_carry_down_us", "us", 2),
    ("Filter code nearest 100 kHz, where the calibrated step starts", "code", "", 0),
)


def corner_table(root, bench, entries):
    """One row a figure, one column a corner of the specification, from a bench's nominal runs."""
    runs = corner_runs(root, bench)
    found = {corner: figures(run) for corner, run in runs}
    lines = ["| Figure | Unit | " + " | ".join(CI_CORNERS) + " |", "|---|---|" + "---|" * len(CI_CORNERS)]
    for text, name, unit, decimals in entries:
        missing = [corner for corner in CI_CORNERS if name not in found[corner]]
        if missing:
            raise DatasheetError(f"bench {bench} printed no {name} at {', '.join(missing)}")
        values = " | ".join(number(found[corner][name], decimals) for corner in CI_CORNERS)
        lines.append(f"| {text} | {unit} | {values} |")
    return lines


def dynamic_range_db(swing_vpp, gain, noise_vrms):
    """Input tone's rms over the input-referred noise, in dB, for a differential output swing
    (twice the fundamental's amplitude) and the filter's gain at the tone."""
    values = np.array([swing_vpp, gain, noise_vrms], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DatasheetError(f"dynamic range: swing {swing_vpp}, gain {gain} and noise {noise_vrms} must be positive")
    tone_rms = swing_vpp / 2 / gain / np.sqrt(2)
    return float(20 * np.log10(tone_rms / noise_vrms))


def figure_of_merit(power_w, order, cutoff_hz, range_db):
    """P / (N fc DR) in joules, with the dynamic range as a power ratio."""
    values = np.array([power_w, order, cutoff_hz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or not np.isfinite(range_db):
        raise DatasheetError(f"figure of merit: power {power_w}, order {order} and cutoff {cutoff_hz} must be positive")
    return float(power_w / (order * cutoff_hz * 10 ** (range_db / 10)))


def dynamic_lines(root, thd_points, thd_path, corners):
    """Dynamic range and figure of merit at tt from the THD sweep and benches noise, ac and cal."""
    found = crossing(thd_points, THD_LIMIT_DB)
    if not found:
        return ["THD stayed under -55 dB at every level of the sweep, so the sweep gives no dynamic range and "
                "no figure of merit."]
    runs = dict(corner_runs(root, "noise"))
    noise = figures(runs["tt"])
    cal = figures(dict(corner_runs(root, "cal"))["tt"])
    for bench, found_figures, name in (("noise", noise, "vn_in_uvrms"), ("cal", cal, "idd_ua"), ("cal", cal, "fc_khz")):
        if name not in found_figures:
            raise DatasheetError(f"bench {bench} printed no {name} at tt")
    freq, magnitude = read_response(dict(corner_runs(root, "ac"))["tt"])
    gain = float(np.exp(np.interp(np.log(THD_TONE_HZ), np.log(freq), np.log(magnitude))))
    level, swing = found
    range_db = dynamic_range_db(swing, gain, noise["vn_in_uvrms"] * 1e-6)
    tone_mv = swing / 2 / gain / np.sqrt(2) * 1e3
    power = cal["idd_ua"] * 1e-6 * corners["tt"]["vdd"]
    cutoff = cal["fc_khz"] * 1e3
    merit = figure_of_merit(power, FILTER_ORDER, cutoff, range_db)
    return [
        "| Figure | Value | From |",
        "|---|---|---|",
        f"| Output swing where THD of the 20 kHz tone reaches -55 dB | {swing:.2f} Vpp differential "
        f"({level:+.1f} dB against the specification's tone) | `{thd_path}` |",
        f"| Gain at 20 kHz | {20 * np.log10(gain):.2f} dB | bench ac, tt |",
        f"| That tone at the input | {tone_mv:.1f} mVrms | |",
        f"| Input-referred noise, 1 to 100 kHz | {noise['vn_in_uvrms']:.2f} uVrms | bench noise, tt |",
        f"| Dynamic range | {range_db:.1f} dB | |",
        f"| Supply power after calibration | {power * 1e6:.1f} uW ({cal['idd_ua']:.1f} uA at "
        f"{corners['tt']['vdd']:g} V) | bench cal, tt |",
        f"| Cutoff after calibration | {cal['fc_khz']:.2f} kHz | bench cal, tt |",
        f"| Figure of merit P / (N fc DR), N = {FILTER_ORDER} | {merit * 1e15:.3f} fJ | |",
    ]


def model_lines(root, corners):
    """Model agreement at each corner and the spread of model_mc's draws."""
    lines = ["| Corner | Codes compared | Largest difference (%) | Residual (LSB) |", "|---|---|---|---|"]
    for corner, run in corner_runs(root, "model_agree"):
        rows = read_agree(run / "agree.csv")
        residual = read_residual(run / "residual.txt")
        worst = max(rows, key=lambda row: abs(row["err_pct"]))
        codes = ", ".join(f"{row['code']:.0f}" for row in rows)
        lines.append(f"| {corner} | {codes} | {abs(worst['err_pct']):.2f} (code {worst['code']:.0f}) | {residual:.3f} |")
    draws_path = Path(root) / "spec" / "model_mc" / "tt" / "draws.csv"
    draws = read_draws(draws_path)
    fc = np.array([row["fc_khz"] for row in draws])
    codes = [int(row["code"]) for row in draws]
    outside = int(np.sum((fc < 94) | (fc > 106)))
    lines += [
        "",
        f"Over {len(draws)} draws (model_mc at tt), the cutoff after calibration lay between "
        f"{fc.min():.2f} and {fc.max():.2f} kHz, with a mean of {fc.mean():.2f} kHz and a standard deviation "
        f"of {fc.std():.2f} kHz, at codes {min(codes)} to {max(codes)}. {outside} draws fell outside 94 to 106 kHz.",
        "",
        "![model cutoff over the draws](model_cutoff.png)",
    ]
    return lines, draws, draws_path


# area

def subcircuits(texts):
    """Subcircuit bodies by name from SPICE texts, nested definitions included."""
    bodies, stack = {}, []
    for text in texts:
        for line in elements(text):
            words = line.split()
            if words[0] == ".subckt":
                stack.append(words[1])
                bodies[words[1]] = []
            elif words[0] == ".ends":
                if not stack:
                    raise DatasheetError(".ends without .subckt")
                stack.pop()
            elif stack:
                bodies[stack[-1]].append(words)
    if stack:
        raise DatasheetError(f"subcircuit {stack[-1]} has no .ends")
    return bodies


def device_content(bodies, top, stop=("opamp",)):
    """MIM footprint, resistor segments with their lengths, and MOS gate area under `top`; `stop`
    cells counted apart. A MIM counts with the 0.84 um spacing that the drawn arrays keep."""
    from layout.primitives import MIM, MIM_PITCH

    totals = {"mim_um2": 0.0, "res_segments": 0.0, "res_length_um": 0.0, "mos_wl_um2": 0.0}
    stopped = {name: 0 for name in stop}

    def walk(name, count):
        if name not in bodies:
            raise DatasheetError(f"subcircuit {name} is not defined")
        for words in bodies[name]:
            if not words[0].startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            model = plain[-1]
            size = float(params.get("mult", params.get("m", "1")))
            if model in stopped:
                stopped[model] += count
            elif model.startswith("sky130_fd_pr__cap_mim"):
                space = MIM_PITCH - MIM
                totals["mim_um2"] += count * size * (float(params["w"]) + space) * (float(params["l"]) + space)
            elif model.startswith("sky130_fd_pr__res"):
                totals["res_segments"] += count * size
                totals["res_length_um"] += count * size * float(params["l"])
            elif "fet" in model and model.startswith("sky130_fd_pr__"):
                totals["mos_wl_um2"] += count * size * float(params["w"]) * float(params["l"])
            elif model.startswith("sky130_fd_sc_"):
                continue
            else:
                walk(model, count * size)

    walk(top, 1)
    return totals, stopped


def area_lines(drawn_roots, cells_folder="cells"):
    from layout.primitives import HEAD

    areas, verdicts = drawn_areas(drawn_roots)
    texts = [path.read_text() for path in sorted(Path(cells_folder).glob("*.spice"))]
    bodies = subcircuits(texts)
    opamp_content, _ = device_content(bodies, "opamp_core", stop=())
    rest, placed = device_content(bodies, "sundew", stop=tuple(areas))
    resistor_pitch = 1.4

    def resistors(content):
        return resistor_pitch * (content["res_length_um"] + 2 * HEAD * content["res_segments"])

    density = (areas["opamp_core"] - opamp_content["mim_um2"] - resistors(opamp_content)) / opamp_content["mos_wl_um2"]
    res = resistors(rest)
    mos = density * rest["mos_wl_um2"]
    lines = ["| Part | Area (um2) | Source |", "|---|---|---|"]
    drawn = 0.0
    for cell, area in areas.items():
        drawn += placed[cell] * area
        lines.append(f"| {cell}, drawn ({area:,.0f} um2), {placed[cell]:.0f} placed | {placed[cell] * area:,.0f} | "
                     "drawn, signoff's LVS |")
    total = drawn + rest["mim_um2"] + res + mos
    return lines + [
        f"| Drawn cells | {drawn:,.0f} | drawn |",
        f"| MIM capacitors outside the drawn cells | {rest['mim_um2']:,.0f} | estimate |",
        f"| res_high_po resistors, {rest['res_segments']:,.0f} segments, {rest['res_length_um']:,.0f} um | "
        f"{res:,.0f} | estimate |",
        f"| Transistors outside the drawn cells, {rest['mos_wl_um2']:,.0f} um2 of gate | {mos:,.0f} | estimate |",
        f"| Total, without the calibration logic | {total:,.0f} | drawn and estimate |",
    ], density


def drawn_lines(drawn_roots):
    """Each drawn block's own checks from its configuration's report: DRC, LVS and its rows."""
    lines = ["| Block | Verdict | Area (um2) | DRC | LVS | Rows |", "|---|---|---|---|---|---|"]
    for root in drawn_roots:
        path = Path(root) / "report.json"
        areas, verdict = read_drawn_areas(root)
        checks = json.loads(path.read_text()).get("checks", {})
        texts = {}
        for check in ("drc", "lvs", "spec"):
            items = checks.get(check, {}).get("items")
            if not items:
                raise DatasheetError(f"{path} has no {check} items")
            texts[check] = [item for item in items if item["name"] != "corners"]
        drc = "; ".join(f"{item['name']} {item['text']}" for item in texts["drc"])
        lvs = "; ".join(f"{item['name']} {item['text']}" for item in texts["lvs"])
        rows = "; ".join(f"{item['name']}: {item['text']}" for item in texts["spec"])
        area = ", ".join(f"{cell} {value:,.0f}" for cell, value in areas.items())
        lines.append(f"| {Path(root).name} | {verdict} | {area} | {drc} | {lvs} | {rows} |")
    return lines


# datasheet text

def runs_lines(runs, drawn_roots, crossings, thd):
    """What each part was made from: the kind of run, its benches and their run counts."""
    report = Path(runs) / "report.json"
    if report.is_file():
        try:
            verdict = json.loads(report.read_text()).get("verdict", "unknown")
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report} is not JSON: {error}") from None
        kind = f"a `signoff run` (verdict {verdict})"
    else:
        kind = "`signoff sim` runs (no report.json, so no verdict)"
    benches = sorted(path.name for path in (Path(runs) / "spec").iterdir() if path.is_dir())
    counts = ", ".join(f"{bench} {len(run_folders(runs, bench))}" for bench in benches)
    cases = ", ".join(source.case for source in crossings)
    _, verdicts = drawn_areas(drawn_roots)
    lines = [
        "| Run folder | Made by | Contents |",
        "|---|---|---|",
        f"| `{runs}` | {kind} | runs of {counts} |",
        f"| `{crossings[0].root.parent}` | `make crossings` | {len(crossings)} cases: {cases} |",
        *(f"| `{root}` | `signoff run signoff/{Path(root).name}.toml` (verdict {verdict}) | drawn areas |"
          for root, verdict in verdicts.items()),
        f"| `{thd}` | `make thd-sweep` | THD against swing at tt |",
    ]
    return lines


def fill(text, name, lines, sources):
    begin = f"<!-- generated by {GENERATOR}: {name} -->"
    end = f"<!-- end of {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise DatasheetError(f"the datasheet has no markers for {name} ({begin} ... {end})")
    note = f"Generated by `{GENERATOR}` {sources}."
    body = "\n".join([begin, note, "", *lines, end])
    return pattern.sub(lambda _: body, text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sundew.datasheet")
    parser.add_argument("runs")
    parser.add_argument("--drawn", nargs="+", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--thd", required=True)
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--config", default="signoff/sundew.toml")
    args = parser.parse_args(argv)
    try:
        return build(args)
    except (DatasheetError, SweepError, CrossingsError) as error:
        raise SystemExit(f"datasheet: {error}")


def build(args):
    runs = Path(args.runs)
    if not (runs / "spec").is_dir():
        raise DatasheetError(f"{runs}/spec is missing: no signoff run folder at {runs}")
    doc = Path(args.doc)
    sheet = doc / "datasheet.md"
    if not sheet.is_file():
        raise DatasheetError(f"{sheet} is missing")
    ci_corners, rows = load_config(args.config)
    crossing_corners, _ = load_config(CROSSINGS_CONFIG)
    corners = {**crossing_corners, **ci_corners}
    ci = Source(runs, corners)
    crossings = crossing_sources(args.crossings, corners)
    view = netlist_view(runs)
    crossing_views = {netlist_view(source.root / "cal") for source in crossings}
    if crossing_views != {view}:
        raise DatasheetError(f"the crossings ran on {', '.join(sorted(crossing_views))}, the CI corners on {view}")

    thd_points = read_csv(args.thd)

    # every table first and every plot into a scratch folder, so that a missing or garbled input
    # stops the generator before it changes a file in doc
    entries = CHARACTERISTICS + MODEL_CHARACTERISTICS
    model, draws, draws_path = model_lines(runs, corners)
    events = calibration_events(read_waves(runs / "spec" / "cal" / "tt"))
    found = crossing(thd_points, THD_LIMIT_DB)

    text = sheet.read_text()
    all_text = f"`{runs}` and the crossings under `{args.crossings}`"
    text = fill(text, "characteristics", characteristics_table(ci, crossings, rows, entries, view), "from " + all_text)
    text = fill(text, "codes", codes_table(ci, crossings, corners), "from " + all_text)
    text = fill(text, "timing", timing_table(events), f"from `{runs}/spec/cal/tt`")
    text = fill(text, "modes", corner_table(runs, "track", TRACK_FIGURES), f"from `{runs}/spec/track`")
    text = fill(text, "drift", corner_table(runs, "drift", DRIFT_FIGURES), f"from `{runs}/spec/drift`")
    text = fill(text, "code_step", corner_table(runs, "code_step", CODE_STEP_FIGURES), f"from `{runs}/spec/code_step`")
    area, _ = area_lines(args.drawn)
    text = fill(text, "area", area, "from the report.json of " + ", ".join(f"`{root}`" for root in args.drawn)
                + " and the cells' netlists")
    text = fill(text, "drawn", drawn_lines(args.drawn), "from the report.json of "
                + ", ".join(f"`{root}`" for root in args.drawn))
    thd_lines = [f"The sweep (`{args.thd}`) ran {len(thd_points)} tone levels from "
                 f"{min(p['tone_db'] for p in thd_points):g} to {max(p['tone_db'] for p in thd_points):g} dB "
                 "against the specification's tone."]
    if found:
        thd_lines.append(f"Interpolated between the levels run, THD crossed -55 dB at {found[0]:+.1f} dB "
                         f"against the specification's tone, a swing of {found[1]:.2f} Vpp differential.")
    else:
        thd_lines.append("THD stayed under -55 dB at every level of the sweep.")
    text = fill(text, "thd", thd_lines, f"from `{args.thd}`")
    text = fill(text, "noise", corner_table(runs, "noise", NOISE_FIGURES), f"from `{runs}/spec/noise`")
    text = fill(text, "dynamic", dynamic_lines(runs, thd_points, args.thd, corners),
                f"from `{args.thd}` and `{runs}/spec/noise`, `ac` and `cal` at tt")
    text = fill(text, "runs", runs_lines(runs, args.drawn, crossings, args.thd),
                "from the run folders named below")
    text = fill(text, "model", model, f"from `{runs}/spec/model_agree` and `{runs}/spec/model_mc`")

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        plot_response(runs, scratch / "response.png")
        plot_step(runs, scratch / "step.png")
        plot_code_step(runs, scratch / "code_step.png", CODE_STEP_BAND_MV, row_limit(rows, "code_step"))
        plot_calibration(runs, scratch / "calibration.png")
        plot_noise(runs, scratch / "noise.png")
        plot_track(runs, scratch / "track.png")
        plot_thd(thd_points, scratch / "thd_swing.png", args.thd)
        plot_model(draws, scratch / "model_cutoff.png", draws_path)
        for plot in sorted(scratch.glob("*.png")):
            shutil.copyfile(plot, doc / plot.name)
    sheet.write_text(text)
    print(f"wrote {sheet} and its plots in {doc}, from `{runs}`")
    return 0


if __name__ == "__main__":
    sys.exit(main())
