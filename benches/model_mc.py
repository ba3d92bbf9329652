"""Calibration on the model over fixed-seed draws of R and C spread and of both offsets."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.fit import Corner, FitError, cpu_seconds, describe, fit  # noqa: E402
from model.sim import TARGET_HZ, calibrate, draw_cutoffs  # noqa: E402

SEED = 130013
DRAWS = 500
SPREAD = 0.20


def main():
    corner = Corner()
    params = fit(corner)
    for line in describe(params):
        print(line)

    rng = np.random.default_rng(SEED)
    rscale = rng.uniform(1 - SPREAD, 1 + SPREAD, DRAWS)
    cscale = rng.uniform(1 - SPREAD, 1 + SPREAD, DRAWS)
    vos_cmp = rng.normal(0, params["sigma_vos_cmp"], DRAWS)
    vos_rep = rng.normal(0, params["sigma_vos_rep"], DRAWS)

    # d_cosim's logic cannot run twice in one ngspice session, so every draw is its own process
    folder = corner.work / "calibrations"
    folder.mkdir(exist_ok=True)
    codes = [calibrate(folder, params, f"draw_{i:03d}", rscale[i], cscale[i], vos_rep[i], vos_cmp[i])
             for i in range(DRAWS)]
    cutoffs = np.array(draw_cutoffs(corner.work, params, list(zip(rscale, cscale, codes))))
    deviation = np.abs(cutoffs - TARGET_HZ) / TARGET_HZ * 100

    with open(corner.work / "draws.csv", "w") as out:
        out.write("draw,r_scale,c_scale,vos_cmp_mv,vos_rep_mv,code,fc_khz\n")
        for i in range(DRAWS):
            out.write(f"{i},{rscale[i]:.5f},{cscale[i]:.5f},{vos_cmp[i] * 1e3:.4f},"
                      f"{vos_rep[i] * 1e3:.4f},{codes[i]},{cutoffs[i] / 1e3:.4f}\n")

    worst = int(np.argmax(deviation))
    print(f"note: {DRAWS} draws, seed {SEED}: codes {min(codes)} to {max(codes)}, cutoff "
          f"{cutoffs.min() / 1e3:.2f} to {cutoffs.max() / 1e3:.2f} kHz, sigma {cutoffs.std() / 1e3:.2f} kHz")
    print(f"note: worst draw {worst}: R x{rscale[worst]:.3f}, C x{cscale[worst]:.3f}, comparator "
          f"{vos_cmp[worst] * 1e3:+.2f} mV, replica op-amp {vos_rep[worst] * 1e3:+.2f} mV, "
          f"code {codes[worst]}, {cutoffs[worst] / 1e3:.2f} kHz")
    print(f"note: CPU time of the bench {cpu_seconds():.1f} s")
    print(f"fc_dev_max_pct = {deviation.max():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        raise SystemExit(f"model_mc: {error}")
