import os
import re
import sys
from pathlib import Path

# loop 4 is the replica's op-amp again, with the replica in reset (buffer); the replica's
# figure is the lower margin of its two states; loop 5 is the hold buffer, single-ended
NAMES = {1: "bq1", 2: "bq2", 3: "rep", 4: "rep", 5: "hold"}
MODES = {-1: "dm", 1: "cm", 0: "se"}


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    pattern = r"^loop (\d) sign (-?[01]) dc_db (\S+) unity_hz (\S+) pm (\S+)"
    found = {}
    for loop, sign, dc_db, unity, pm in re.findall(pattern, log, re.M):
        key = (NAMES[int(loop)], MODES[int(sign)])
        try:
            values = float(dc_db), float(unity), float(pm)
        except ValueError:
            print(f"note: loop {loop} sign {sign} printed no number")
            continue
        print(f"note: loop {loop} {key[0]} {key[1]}: dc {values[0]:.1f} dB, unity {values[1] / 1e6:.3f} MHz, pm {values[2]:.1f} deg")
        found.setdefault(key, []).append(values[2])
    # figure names, the hold buffer's loop having one mode
    figures = {(name, mode): f"pm_{name}_{mode}_deg" for name in ("bq1", "bq2", "rep") for mode in ("dm", "cm")}
    figures[("hold", "se")] = "pm_hold_deg"
    for (name, mode), figure in figures.items():
        margins = found.get((name, mode))
        if margins is None or len(margins) != (2 if name == "rep" else 1):
            print(f"note: no phase margin for {name} {mode}")
            continue
        print(f"{figure} = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
