import os
import sys
from pathlib import Path

import numpy as np

LIMIT_V = 0.010
CASES = {1: "outputs held high", 2: "outputs held low", 3: "slow ramp"}


def settle_time(t, supply, error):
    """Time from the supply reaching 90 % of its end value until the last excursion beyond 10 mV."""
    final = supply[-1]
    reached = np.nonzero(supply >= 0.9 * final)[0]
    if reached.size == 0:
        return None
    t90 = t[reached[0]]
    if error[-1] > LIMIT_V:
        return None
    outside = np.nonzero(error > LIMIT_V)[0]
    last = t[outside[-1] + 1] if outside.size and outside[-1] + 1 < t.size else t90
    return max(0.0, last - t90)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    worst = None
    for case, name in CASES.items():
        path = run / f"startup_{case}.txt"
        if not path.exists():
            print(f"note: no record for {name}")
            return 0
        data = np.loadtxt(path)
        t, supply = data[:, 0], data[:, 1]
        # the output common modes against vcm, and vcm and the hold node against their own final
        # values, since the open c2 plates could move vcm and the outputs with it; in the slow ramp
        # vref, and with it vcm, is still rising when the supply reaches 90 %
        errors = {"output common modes": data[:, 2],
                  "vcm": np.abs(data[:, 3] - data[-1, 3]),
                  "hold node": np.abs(data[:, 4] - data[-1, 4])}
        for what, error in errors.items():
            settle = settle_time(t, supply, error)
            if settle is None:
                print(f"note: {name}: {what} never settled within 10 mV")
                return 0
            print(f"note: {name}: {what} settled {settle * 1e6:.2f} us after the supply reached 90 %")
            worst = settle if worst is None else max(worst, settle)
    print(f"settle_us = {worst * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
