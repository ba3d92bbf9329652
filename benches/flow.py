import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sundew.reports import ReportError, flow_figures  # noqa: E402

DESIGN = "sundew_cal"
PLATFORM = "sky130hd"
THREADS = 2


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = out / "orfs"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1

    # each run starts from nothing, since make would keep an earlier run's results
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"FLOW_HOME={flow_home}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    with open(out / "flow.log", "w") as log:
        ran = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        print(f"the flow failed with {ran.returncode}, see {out / 'flow.log'}", file=sys.stderr)
        return 1

    base = Path(PLATFORM) / DESIGN / "base"
    try:
        figures = flow_figures(work / "reports" / base, work / "logs" / base, work / "results" / base)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
