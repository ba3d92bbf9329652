"""Runs of the Verilog-A model with fitted parameters: filter response, replica decision, calibration."""

import shutil
from pathlib import Path

import numpy as np

from sundew.measure import MeasureError, cutoff_from_ac
from model.fit import FitError, echoed, level_crossing, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 100e3
# ramp of four 1 us cycles after a half-cycle reset, strobed on the rising edge that ends it
RESET_S = 0.5e-6
STROBE_S = 4.5e-6

# every parameter that model/sundew.spice reads
MODEL_PARAMS = (
    "vdd", "a0", "gbw", "cin", "rseg", "cseg", "cunit", "crep_cell", "crep_fixed",
    "c2_fixed", "c2_top", "c2_top_cell", "c2_sw", "c2_sw_cell",
    "c7_fixed", "c7_top", "c7_top_cell", "c7_sw", "c7_sw_cell",
    "c14_fixed", "c14_top", "c14_top_cell", "c14_sw", "c14_sw_cell",
)

SWEEP = "ac dec 100 1k 1meg"


def param_block(params, rscale=1.0, cscale=1.0, vos_rep=0.0, vos_cmp=0.0, code=13):
    missing = [name for name in MODEL_PARAMS if name not in params]
    if missing:
        raise FitError(f"model parameters missing: {', '.join(missing)}")
    values = {name: params[name] for name in MODEL_PARAMS}
    values.update(rscale=rscale, cscale=cscale, vos_rep=vos_rep, vos_cmp=vos_cmp, code=code)
    lines = [f".param {name}={value:.10g}" for name, value in values.items()]
    lines.append(f".include {ROOT}/model/sundew.spice")
    return "\n".join(lines) + "\n"


CODE_BITS = """\
vb4 b4 0 {vdd*floor(code/16)}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
"""

FILTER = """\
vcm vcm 0 0.6
{bits}
* differential drive around vcm through 1 kOhm a side, as the transistor bench
vip inp_src vcm dc 0 ac 0.5
vin inn_src vcm dc 0 ac -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k
xf inp inn outp outn vcm b4 b3 b2 b1 b0 model_filter
cloadp outp 0 2p
cloadn outn 0 2p
.control
set wr_singlescale
{runs}
.endc
.end
"""

FILTER_RUN = """\
alterparam {name} = {value}
reset
{sweep}
let hmag = abs(v(outp) - v(outn))
wrdata {file} hmag
"""


def cutoff_file(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise FitError(f"{path} holds no response")
    try:
        return cutoff_from_ac(data[:, 0], data[:, 1])
    except MeasureError as error:
        raise FitError(f"{Path(path).name}: {error}") from None


def model_cutoffs(work, params, codes, name="model_ac"):
    """Cutoff of the model filter in Hz at each code, with R and C as fitted."""
    codes = list(codes)
    return dict(zip(codes, draw_cutoffs(work, params, [(1.0, 1.0, code) for code in codes], name)))


def draw_cutoffs(work, params, draws, name="draws_ac"):
    """Cutoff in Hz of the model filter for each (rscale, cscale, code) in draws, in one session."""
    folder = Path(work) / name
    folder.mkdir(exist_ok=True)
    runs = []
    for index, (rscale, cscale, code) in enumerate(draws):
        runs.append(f"alterparam rscale = {rscale:.10g}\nalterparam cscale = {cscale:.10g}\n"
                    + FILTER_RUN.format(name="code", value=code, sweep=SWEEP,
                                        file=f"{name}/{index}.txt"))
    text = f"model filter over draws\n{param_block(params)}" + FILTER.format(
        bits=CODE_BITS, runs="".join(runs))
    run_ngspice(work, name, text)
    return [cutoff_file(folder / f"{index}.txt") for index in range(len(draws))]


REPLICA = """\
vcm vcm 0 0.6
vrinp rinp 0 {tap_rinp:.10g}
vrinn rinn 0 {tap_rinn:.10g}
vthp thp 0 {tap_thp:.10g}
vthn thn 0 {tap_thn:.10g}
{bits}
vrst rst 0 pwl(0 {{vdd}} {reset:g} {{vdd}} {edge:g} 0)
xrep rinp rinn thp thn outp outn vcm rst b4 b3 b2 b1 b0 model_replica
.control
foreach code {codes}
  alterparam code = $code
  reset
  tran 5n {stop:g} 0 5n
  let difference = v(outp) - v(outn)
  meas tran strobe_$code find difference at={strobe:g}
end
.endc
.end
"""


def replica_decision(work, params, name="model_replica"):
    """Continuous code at which the model replica's ramp meets its threshold at the strobe.

    The search keeps a trial code below it, so it ends on floor of this point; the replica's half
    unit less than the filter places it half a step above the code of 100 kHz.
    """
    codes = list(range(32))
    text = f"model replica against code\n{param_block(params)}" + REPLICA.format(
        bits=CODE_BITS, reset=RESET_S, edge=RESET_S + 2e-9, stop=STROBE_S + 0.05e-6,
        strobe=STROBE_S, codes=" ".join(map(str, codes)),
        **{key: params[key] for key in ("tap_rinp", "tap_rinn", "tap_thp", "tap_thn")})
    log = run_ngspice(work, name, text)
    values = echoed(log)
    missing = [code for code in codes if f"strobe_{code}" not in values]
    if missing:
        raise FitError(f"{name} printed no strobe level at codes {missing}")
    levels = np.array([values[f"strobe_{code}"] for code in codes])
    if not np.all(np.diff(levels) < 0):
        raise FitError(f"{name}: the level at the strobe does not fall with code")
    return level_crossing(codes, levels, 0.0), dict(zip(codes, levels))


def code_at_target(cutoffs, target=TARGET_HZ):
    """Continuous code at which the cutoff is target, interpolated in 1/fc between codes."""
    codes = sorted(cutoffs)
    inverse = [1 / cutoffs[code] for code in codes]
    return level_crossing(codes, inverse, 1 / target)


CALIBRATION = """\
vcm vcm 0 0.6
vrinp rinp 0 {tap_rinp:.10g}
vrinn rinn 0 {tap_rinn:.10g}
vthp thp 0 {tap_thp:.10g}
vthn thn 0 {tap_thn:.10g}
vclk clk 0 pulse 0 {{vdd}} 0 5n 5n 495n 1u
vrst rst_n 0 pwl 0 0 2u 0 2.005u {{vdd}}

* the search in one-shot mode
vmodes modes 0 0
xtune clk rst_n modes modes modes modes modes modes modes modes modes modes
+ rinp rinn thp thn vcm f4 f3 f2 f1 f0 done model_tuning

.control
save v(done) v(f4) v(f3) v(f2) v(f1) v(f0)
tran 10n 31u
meas tran done_level find v(done) at=30.9u
meas tran bit4 find v(f4) at=30.9u
meas tran bit3 find v(f3) at=30.9u
meas tran bit2 find v(f2) at=30.9u
meas tran bit1 find v(f1) at=30.9u
meas tran bit0 find v(f0) at=30.9u
.endc
.end
"""


def calibrate(work, params, name, rscale, cscale, vos_rep, vos_cmp):
    """Code that the search finds on the model, in an ngspice process of its own."""
    rtl = ROOT / "build" / "rtl" / "sundew_cal"
    if not rtl.exists():
        raise FitError(f"{rtl} is not built (make rtl)")
    # ngspice lowers the case of a model's string parameters, so the compiled logic is read
    # from a copy beside the deck by a path without capitals
    local = Path(work) / "sundew_cal"
    if not local.exists():
        shutil.copy(rtl, local)
    text = f"model calibration\n{param_block(params, rscale, cscale, vos_rep, vos_cmp)}" + \
        CALIBRATION.format(**{key: params[key] for key in ("tap_rinp", "tap_rinn", "tap_thp", "tap_thn")})
    log = run_ngspice(work, name, text)
    if "Unable to open" in log:
        raise FitError(f"{name}: d_cosim could not open the compiled logic")
    values = echoed(log)
    names = ["done_level"] + [f"bit{k}" for k in range(5)]
    missing = [key for key in names if key not in values]
    if missing:
        raise FitError(f"{name} printed no {', '.join(missing)}")
    levels = {key: values[key] / params["vdd"] for key in names}
    for key, level in levels.items():
        if 0.1 < level < 0.9:
            raise FitError(f"{name}: {key} sits between the logic levels")
    if levels["done_level"] < 0.5:
        raise FitError(f"{name}: the search did not finish")
    return sum((levels[f"bit{k}"] > 0.5) << k for k in range(5))
