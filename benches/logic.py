import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sundew.reports import ReportError, one_count  # noqa: E402

RTL = ["rtl/sundew_cal.sv", "rtl/sundew_cal_cosim.sv"]
MODEL = "tests/rtl/replica_comparator.sv"

# bench top and the one figure that it prints
BENCHES = [("cal_bench", "failures"), ("reset_bench", "unknown_outputs")]


def run_bench(top, figure, out):
    image = out / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, *RTL, MODEL, f"tests/rtl/{top}.sv"]
    compiled = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (out / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ReportError(f"{top}: compile failed\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", image.name], capture_output=True, text=True, cwd=out, timeout=900)
    (out / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ReportError(f"{top}: vvp exited with {ran.returncode}\n{ran.stderr}")
    if "$finish called" not in ran.stdout + ran.stderr:
        raise ReportError(f"{top}: the run did not reach its end")
    value = one_count(ran.stdout, figure)

    # the first messages of a failing run, for the log
    details = [line for line in ran.stdout.splitlines()
               if line and not line.startswith(figure) and "$finish called" not in line]
    for line in details[:10]:
        print(f"{top}: {line}", file=sys.stderr)
    return value


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        figures = [(figure, run_bench(top, figure, out)) for top, figure in BENCHES]
    except (ReportError, subprocess.TimeoutExpired, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
