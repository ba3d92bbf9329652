import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sundew.measure import MeasureError, cutoff_from_step  # noqa: E402

STEP_AT = 88e-6


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    log = (run / "run.log").read_text(errors="replace")
    freeze = figure(log, "freeze_us")
    code = figure(log, "code")
    if freeze is None:
        print("note: calibration never raised done, so no cutoff is given")
        return 0
    if code is None:
        print("note: calibration printed no code, so no cutoff is given")
        return 0
    if code <= 0 or code >= 31:
        print(f"note: code pinned at {code:.0f}, the end of its range")
    data = np.loadtxt(run / "cal_step.txt")
    t, vin, vout = data[:, 0], data[:, 1], data[:, 2]
    keep = t >= STEP_AT
    try:
        fc = cutoff_from_step(t[keep], vin[keep], vout[keep])
    except MeasureError as error:
        print(f"note: no cutoff from the step response: {error}")
        return 0
    print(f"fc_khz = {fc / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
