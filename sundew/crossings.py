"""Writes doc/crossings.md from the runs that `make crossings` saves under build/crossings."""

import argparse
import re
import statistics
import sys
import tomllib
from pathlib import Path

from sundew.netlist import DRAWN_WHOLE

ROW_BENCHES = ("cal", "ac", "noise", "nearest", "stab", "startup", "code_edges", "track", "code_step")
BLOCK_BENCHES = ("opamp", "comparator", "refdiv", "bias", "capbank", "replica")
RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class CrossingsError(ValueError):
    pass


def load_config(path):
    """Corners and rows of a configuration and everything that it includes."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"no configuration at {path}")
    data = tomllib.loads(path.read_text())
    corners, rows = {}, []
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            more_corners, more_rows = load_config(name)
            corners.update(more_corners)
            rows += more_rows
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    rows += data.get("spec", [])
    return corners, rows


def parse_value(text):
    """A printed figure: one number, or the least and greatest of several as 'a..b'."""
    text = re.sub(r"\(sigma [^)]*\)$", "", text.strip())
    parts = text.split("..")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise CrossingsError(f"figure '{text}' is not a number") from None
    if len(numbers) > 2:
        raise CrossingsError(f"figure '{text}' is not a number")
    return min(numbers), max(numbers)


def parse_printed(text):
    """Runs (corner, settings, mismatch, figures) and signoff's row verdicts from one bench's output."""
    runs, verdicts, schematic = [], {}, None
    for line in text.splitlines():
        found = RUN_LINE.match(line)
        if found:
            _, corner, settings, mismatch, figures = found.groups()
            if figures.startswith("the command of bench "):
                # a run that stopped with an error; its row is printed as not measured
                runs.append({"corner": corner, "at": {}, "mismatch": bool(mismatch), "figures": {},
                             "error": figures})
                continue
            values = {}
            for item in figures.split(", "):
                name, _, value = item.partition("=")
                if not value:
                    raise CrossingsError(f"garbled figure '{item}'")
                values[name] = parse_value(value)
            at = dict(pair.split("=", 1) for pair in settings.split())
            runs.append({"corner": corner, "at": at, "mismatch": bool(mismatch), "figures": values})
            continue
        found = ROW_LINE.match(line)
        if found:
            verdicts[found.group(1)] = (found.group(2), found.group(3))
            continue
        if line.startswith("Not a sign-off. Schematic of "):
            schematic = line.removeprefix("Not a sign-off. Schematic of ").split(";")[0]
    return runs, verdicts, schematic


def read_bench(folder, bench):
    """Everything that one bench left at one case; a bench that left nothing readable fails."""
    printed = folder / f"{bench}.printed"
    status = folder / f"{bench}.status"
    if not printed.is_file() or not status.is_file():
        raise CrossingsError(f"{folder} holds no printed output and exit status")
    runs, verdicts, schematic = parse_printed(printed.read_text(errors="replace"))
    netlists = {}
    for path in sorted((folder / "netlists").glob("*.spice")):
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        if not kind:
            first = path.read_text(errors="replace").partition("\n")[0]
            kind = first.partition("extracted by ")[2].strip() or "unlabelled netlist"
        netlists[cell] = kind
    return {
        "status": int(status.read_text().strip() or -1),
        "runs": runs,
        "verdicts": verdicts,
        "schematic": schematic,
        "netlists": netlists,
        "samples": read_samples(folder / "spec" / bench) if bench == "cal" else [],
    }


def read_samples(folder):
    """Code and cutoff of each mismatch sample of cal, from its own run folder."""
    samples = []
    for run in sorted(folder.glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1])):
        logs = "".join(p.read_text(errors="replace") for p in (run / "run.log", run / "post.log") if p.is_file())
        code = re.findall(r"^code = (\S+)", logs, re.M)
        cutoff = re.findall(r"^fc_khz = (\S+)", logs, re.M)
        samples.append({
            "sample": int(run.name.rsplit("_", 1)[1]),
            "code": float(code[-1]) if code else None,
            "fc_khz": float(cutoff[-1]) if cutoff else None,
        })
    return samples


def case_conditions(case, corners):
    """Process, supply, temperature and passives of a case, from its corner and its moves."""
    runs = [run for bench in case["benches"].values() for run in bench["runs"]]
    if not runs:
        raise CrossingsError(f"case {case['name']} printed no run")
    corner_name = runs[0]["corner"]
    if corner_name not in corners:
        raise CrossingsError(f"case {case['name']} ran at corner {corner_name}, which the configuration lacks")
    corner = corners[corner_name]
    moves = {key: value for key, value in runs[0]["at"].items() if key in ("vdd", "temp")}
    return {
        "corner": corner_name,
        "moves": moves,
        "process": corner.get("process", "tt"),
        "vdd": float(moves.get("vdd", corner["vdd"])),
        "temp": float(moves.get("temp", corner["temp"])),
        "passives": corner.get("res", "typical"),
    }


def rows_for(figure, rows, conditions, mismatch):
    """Rows that hold a figure at a case: rows named for other corners or the other run kind are left out."""
    found = []
    for row in rows:
        if row.get("figure") != figure or row.get("stretch"):
            continue
        if bool(row.get("samples")) != mismatch:
            continue
        if "corners" in row and conditions["corner"] not in row["corners"]:
            continue
        at = row.get("at", {})
        if any(key in at and not matches(at[key], conditions[key]) for key in ("vdd", "temp")):
            continue
        found.append(row)
    return found


def matches(wanted, value):
    wanted = wanted if isinstance(wanted, list) else [wanted]
    return any(abs(float(item) - value) < 1e-9 for item in wanted)


def missed_rows(case, figure, rows, mismatch):
    """signoff's verdicts, other than met, on the rows that hold a figure at a case."""
    found = []
    for row in rows_for(figure, rows, case["conditions"], mismatch):
        verdict = next((bench["verdicts"][row["name"]] for bench in case["benches"].values()
                        if row["name"] in bench["verdicts"]), None)
        if verdict is None:
            found.append((row["name"], "not judged", "signoff printed no verdict"))
        elif not verdict[0].startswith("met"):
            found.append((row["name"], *verdict))
    return found


def number(value):
    least, greatest = value
    if least == greatest:
        return f"{least:.5g}"
    return f"{least:.5g} to {greatest:.5g}"


def run_label(run):
    label = ", ".join(f"{key} {value}" for key, value in run["at"].items() if key not in ("vdd", "temp"))
    return label


def drawn_view(case):
    """How the runs of a case simulated the drawn cells (op-amp, banks, comparator)."""
    kinds = set()
    for bench in case["benches"].values():
        for cell in DRAWN_WHOLE:
            if cell in bench["netlists"]:
                kinds.add(bench["netlists"][cell])
    if not kinds:
        return "not reached"
    names = {"schematic": "schematic", "Magic": "extraction (Magic)",
             "the project": "extraction (Magic's, parallel fingers merged by make extract)"}
    return " and ".join(names.get(kind, f"extraction ({kind})") for kind in sorted(kinds))


def figure_table(bench, cases, rows, found_misses):
    """One table a bench: every figure that it printed, one column a case."""
    labels = {}
    for case in cases:
        for run in case["benches"][bench]["runs"]:
            if run["mismatch"]:
                continue
            label = run_label(run)
            for name in run["figures"]:
                labels.setdefault((label, name), None)
    header = "| Figure | " + " | ".join(case["name"] for case in cases) + " |"
    lines = [header, "|---" * (len(cases) + 1) + "|"]
    for label, name in labels:
        cells = []
        for case in cases:
            value = None
            for run in case["benches"][bench]["runs"]:
                if not run["mismatch"] and run_label(run) == label and name in run["figures"]:
                    value = run["figures"][name]
            if value is None:
                cells.append("not printed")
                continue
            text = number(value)
            missed = missed_rows(case, f"{bench}.{name}", rows, False)
            for verdict in missed:
                found_misses.append((case["name"], f"{bench}.{name}", label, text, verdict))
            cells.append(f"**{text} (miss)**" if missed else text)
        title = f"{name} ({label})" if label else name
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return lines


def calibration_table(cases, rows, found_misses):
    lines = [
        "| Case | Code | Filter's nearest code (ac) | Cutoff (kHz) | Freeze (us) | Supply current (uA) | Mismatch cutoff (kHz) | Spread (kHz) | Sigma (kHz) | Mismatch codes |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        bench = case["benches"]["cal"]
        nominal = [run for run in bench["runs"] if not run["mismatch"]]
        figures = nominal[0]["figures"] if nominal else {}
        cells = []
        for name in ("code", "fc_khz", "freeze_us", "idd_ua"):
            if name not in figures:
                cells.append("not printed")
                cells += ["not printed"] if name == "code" else []
                continue
            text = number(figures[name])
            missed = missed_rows(case, f"cal.{name}", rows, False)
            cells.append(f"**{text} (miss)**" if missed else text)
            if name == "code":
                nearest = [run["figures"]["code"] for run in case["benches"]["ac"]["runs"] if "code" in run["figures"]]
                cells.append(number(nearest[0]) if nearest else "not printed")
        cutoffs = [sample["fc_khz"] for sample in bench["samples"]]
        codes = sorted({int(sample["code"]) for sample in bench["samples"] if sample["code"] is not None})
        lost = [sample["sample"] for sample in bench["samples"] if sample["fc_khz"] is None]
        if not bench["samples"]:
            cells += ["not run"] * 4
        else:
            good = [value for value in cutoffs if value is not None]
            value = (min(good), max(good)) if good else None
            text = number(value) if value else "none"
            missed = missed_rows(case, "cal.fc_khz", rows, True)
            for verdict in missed:
                found_misses.append((case["name"], "cal.fc_khz", f"{len(bench['samples'])} samples", text, verdict))
            if lost:
                found_misses.append((case["name"], "cal.fc_khz", "samples " + ", ".join(map(str, lost)), "no cutoff", None))
                text += f", none from sample {', '.join(map(str, lost))}"
            cells.append(f"**{text} (miss)**" if missed or lost else text)
            cells.append(f"{value[1] - value[0]:.3g}" if value else "")
            cells.append(f"{statistics.pstdev(good):.3g}" if len(good) > 1 else "")
            cells.append(", ".join(map(str, codes)))
        lines.append(f"| {case['name']} | " + " | ".join(cells) + " |")
    return lines


def verdict_table(cases, rows):
    """Each row's worst figure and signoff's verdict, one column a case."""
    names = {}
    for case in cases:
        for bench in ROW_BENCHES:
            for name in case["benches"][bench]["verdicts"]:
                names.setdefault(name, None)
    lines = ["| Row | " + " | ".join(case["name"] for case in cases) + " |", "|---" * (len(cases) + 1) + "|"]
    for name in names:
        cells = []
        for case in cases:
            verdict = next((bench["verdicts"][name] for bench in case["benches"].values() if name in bench["verdicts"]), None)
            if verdict is None:
                cells.append("not run")
                continue
            status, detail = verdict
            status = status.removesuffix(" on the schematic")
            held = next((row.get("corners") for row in rows if row.get("name") == name), None)
            if held and case["conditions"]["corner"] not in held:
                status = f"held at {', '.join(held)} alone"
            value = " ".join(detail.split()[:2])
            cells.append(f"{value}, {status}" if status.startswith("held") or status == "met" else f"**{value}, {status}**")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def extreme(cases, bench, prefix, pick, mismatch=False):
    """The least or greatest of the figures whose names start with prefix, with where it fell."""
    found = []
    for case in cases:
        for run in case["benches"][bench]["runs"]:
            if run["mismatch"] != mismatch:
                continue
            for name, value in run["figures"].items():
                if name.startswith(prefix):
                    found.append((value[0] if pick is min else value[1], name, case["name"], run_label(run)))
    if not found:
        raise CrossingsError(f"no figure {bench}.{prefix}* was printed")
    return pick(found)


def summary(cases):
    cutoff_low, cutoff_high = extreme(cases, "cal", "fc_khz", min), extreme(cases, "cal", "fc_khz", max)
    sample_low = extreme(cases, "cal", "fc_khz", min, True)
    sample_high = extreme(cases, "cal", "fc_khz", max, True)
    code_low, code_high = extreme(cases, "cal", "code", min), extreme(cases, "cal", "code", max)
    margin = extreme(cases, "stab", "pm_", min)
    settle = extreme(cases, "startup", "settle_us", max)
    return (
        f"Calibration gave {cutoff_low[0]:.2f} kHz ({cutoff_low[2]}) to {cutoff_high[0]:.2f} kHz ({cutoff_high[2]}), "
        f"at codes {code_low[0]:.0f} to {code_high[0]:.0f}, and the mismatch samples "
        f"{sample_low[0]:.2f} kHz ({sample_low[2]}) to {sample_high[0]:.2f} kHz ({sample_high[2]}). "
        f"The lowest phase margin was {margin[0]:.1f} degrees ({margin[1]}, {margin[3]}, {margin[2]}), and "
        f"the output common modes settled within {settle[0]:.2f} us ({settle[2]}) after the supply ramp."
    )


def write(cases, rows, command):
    found_misses = []
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `sundew/crossings.py` from the runs of `{command}`, which saves them",
        "under build/crossings. Edit the generator, not this file.",
        "",
        "Each block's shortest bench and the row benches cal (with its 16 mismatch samples), ac, noise, nearest,",
        "stab (codes 0 and 31), startup, code_edges, track and code_step were run once at the crossings of the",
        "specification's ranges,",
        "outside CI. A figure is in bold where signoff's verdict on a row that holds it at that case",
        "(a row of the specification or of the project) was other than met. Rows stated at the typical corner alone hold only at the tt cases, and the",
        "block benches have no rows, so their figures are given for reading.",
        "",
        "## Cases",
        "",
        "| Case | Process | Supply (V) | Temperature (C) | Passives | Run as | Drawn cells simulated as |",
        "|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        conditions = case["conditions"]
        run_as = conditions["corner"] + "".join(f" at {key}={value}" for key, value in conditions["moves"].items())
        lines.append(
            f"| {case['name']} | {conditions['process']} | {conditions['vdd']:g} | {conditions['temp']:g} | "
            f"{conditions['passives']} | {run_as} | {drawn_view(case)} |"
        )
    views = {drawn_view(case) for case in cases}
    if views == {"schematic"}:
        lines += ["", "The drawn cells (op-amp, capacitor banks, comparator) were simulated as their schematics at every case, so no figure here is from their extraction."]
    elif len(views) == 1:
        lines += ["", f"The drawn cells (op-amp, capacitor banks, comparator) were simulated as their {views.pop()} at every case."]
    else:
        lines += ["", "The drawn cells were not simulated as the same view at every case, as the last column shows."]
    lines += ["", summary(cases)]
    statuses = {verdict[0] for case in cases for bench in case["benches"].values() for verdict in bench["verdicts"].values()}
    if statuses and all(status.endswith(" on the schematic") for status in statuses):
        lines[-1] += (" signoff printed every verdict as given on the schematic, because the blocks"
                      " other than the op-amp, the capacitor banks and the comparator are not drawn.")
    failed = [(case["name"], name) for case in cases for name, bench in case["benches"].items() if bench["status"] != 0]
    lines += ["", "## Calibration", "",
              "Code, cutoff, freeze time and supply current of the nominal run of cal, and the cutoff and",
              "codes over its mismatch samples. The filter's nearest code is the one that bench ac found",
              "nearest 100 kHz by its own search at the same case.", ""]
    lines += calibration_table(cases, rows, found_misses)
    lines += ["", "## Rows", "",
              "Each row's worst figure at each case and the verdict that `signoff sim` printed on it. A",
              "verdict other than met is in bold.", ""]
    lines += verdict_table(cases, rows)
    for bench in ROW_BENCHES + BLOCK_BENCHES:
        lines += ["", f"## Bench {bench}", ""]
        lines += figure_table(bench, cases, rows, found_misses)
    lines += ["", "## Misses", ""]
    if not found_misses and not failed:
        lines.append("No figure missed a row that holds it, and every run finished.")
    for case_name, figure, label, text, verdict in found_misses:
        where = f" ({label})" if label else ""
        if verdict is None:
            lines.append(f"- {case_name}: {figure}{where} gave {text}.")
        else:
            name, status, detail = verdict
            lines.append(f"- {case_name}: {figure}{where} is {text}; signoff printed row {name} {status}: {detail}.")
    for case_name, bench in failed:
        lines.append(f"- {case_name}: signoff sim of bench {bench} ended with an error.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("doc", type=Path)
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--config", default="crossings/sundew.toml")
    parser.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)
    corners, rows = load_config(args.config)
    cases = []
    for name in args.cases:
        benches = {bench: read_bench(args.runs / name / bench, bench) for bench in ROW_BENCHES + BLOCK_BENCHES}
        case = {"name": name, "benches": benches}
        case["conditions"] = case_conditions(case, corners)
        cases.append(case)
    args.doc.write_text(write(cases, rows, args.command))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
