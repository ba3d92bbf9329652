"""Model against transistors: the filter's cutoff at equal code and corner, and the calibration residual."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from filter_bench import CIRCUIT  # noqa: E402
from model.fit import Corner, FitError, cpu_seconds, describe, fit, run_ngspice  # noqa: E402
from model.sim import (  # noqa: E402
    SWEEP,
    TARGET_HZ,
    code_at_target,
    cutoff_file,
    model_cutoffs,
    replica_decision,
)

# every pair of bits differs in at least one of these codes, so two crossed bits show
SPREAD_CODES = (5, 10, 19, 28)

# the filter benches' own circuit, so that both measure the same transistor filter
TRANSISTORS = (
    "transistor filter at the compared codes\n.include {header}\n.include {netlist}\n"
    + CIRCUIT
    + "\n.control\nset wr_singlescale\n{runs}\n.endc\n.end\n"
)

RUN = """\
alterparam code = {code}
reset
{sweep}
let hmag = abs(v(outp) - v(outn))
wrdata transistors_{code}.txt hmag
"""


def transistor_cutoffs(corner, codes):
    runs = "".join(RUN.format(code=code, sweep=SWEEP) for code in codes)
    text = TRANSISTORS.format(header=corner.header, netlist=corner.netlist, root=ROOT, runs=runs)
    run_ngspice(corner.work, "transistors", text)
    return {code: cutoff_file(corner.work / f"transistors_{code}.txt") for code in codes}


def main():
    corner = Corner()
    params = fit(corner)
    for line in describe(params):
        print(line)

    model = model_cutoffs(corner.work, params, range(32))
    target_code = code_at_target(model)
    nearest = min(model, key=lambda code: abs(model[code] - TARGET_HZ))
    codes = sorted(set(SPREAD_CODES) | {nearest})
    transistors = transistor_cutoffs(corner, codes)

    rows = []
    for code in codes:
        error = (model[code] - transistors[code]) / transistors[code] * 100
        rows.append((code, transistors[code] / 1e3, model[code] / 1e3, error))
        print(f"note: code {code}: transistors {transistors[code] / 1e3:.3f} kHz, "
              f"model {model[code] / 1e3:.3f} kHz, {error:+.2f} %")
    with open(corner.work / "agree.csv", "w") as out:
        out.write("code,fc_transistor_khz,fc_model_khz,err_pct\n")
        for row in rows:
            out.write("{},{:.4f},{:.4f},{:.4f}\n".format(*row))

    # the search ends on floor(decision), which is round(target) when decision = target + 0.5
    decision, _ = replica_decision(corner.work, params)
    residual = decision - 0.5 - target_code
    print(f"note: model replica decides at code {decision:.3f}, model filter at 100 kHz at code "
          f"{target_code:.3f}, nearest code {nearest}: calibration residual {residual:+.3f} LSB")
    (corner.work / "residual.txt").write_text(f"residual_lsb = {residual:.4f}\n")

    print(f"note: CPU time of the bench {cpu_seconds():.1f} s")
    print(f"fc_err_pct = {max(abs(row[3]) for row in rows):.3f}")
    print(f"residual_lsb = {residual:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        raise SystemExit(f"model_agree: {error}")
