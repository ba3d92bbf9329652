"""Model against transistors: the filter's cutoff at equal code and corner, and the calibration residual."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sundew.model_fit import Corner, FitError, describe, fit, run_ngspice  # noqa: E402
from sundew.model_sim import (  # noqa: E402
    SWEEP,
    TARGET_HZ,
    code_at_target,
    cutoff_file,
    model_cutoffs,
    replica_decision,
)

# every pair of bits differs in at least one of these codes, so two crossed bits show
SPREAD_CODES = (5, 10, 19, 28)

TRANSISTORS = """\
transistor filter at the compared codes
.include {header}
.include {netlist}
.param code=13
.include {root}/cells/filter.spice
.include {root}/cells/biquad1.spice
.include {root}/cells/biquad2.spice
.include {root}/cells/opamp.spice

vsup vdd 0 {{vdd}}
vref_src vref_src 0 1.2
rref vref_src vref 100
iib 0 ibias 2u
rib ibias 0 100meg
xbias ibias vdd ib_f1 ib_f2 ib_rep ib_cmp vdd 0 bias
xref vref 0 vcm rinp rinn thp thn 0 refdiv

.include {root}/benches/code_word.inc

* differential drive around vcm through 1 kOhm a side
vdm vd 0 dc 0 ac 1
ep inp_src vcm_copy vd 0 0.5
en inn_src vcm_copy vd 0 -0.5
ecm vcm_copy 0 vcm 0 1
rinp inp_src inp 1k
rinn inn_src inn 1k

xf inp inn outp outn vcm ib_f1 ib_f2 d4 d3 d2 d1 d0 vdd 0 filter
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
{runs}
.endc
.end
"""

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

    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print(f"note: CPU time of the bench {cpu:.1f} s")
    print(f"fc_err_pct = {max(abs(row[3]) for row in rows):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        raise SystemExit(f"model_agree: {error}")
