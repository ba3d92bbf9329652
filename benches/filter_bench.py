"""Filter-alone benches: find the code nearest 100 kHz in one ngspice session, then measure."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sundew.measure import (  # noqa: E402
    MeasureError,
    butterworth_deviation,
    cutoff_from_ac,
    harmonic_ratios,
    im3_dbc,
    integrated_noise,
    noise_devices,
    noise_shares,
    split_sweeps,
    stopband_step_errors,
    thd_db,
    worst_code_step,
    worst_step,
)
from sundew.netlist import DRAWN_FILTER, NetlistError, require_extracted  # noqa: E402

TARGET_HZ = 100e3
CM_LIMIT_V = 0.010
THD_TONE_HZ = 20e3
THD_OUT_PEAK = 0.3
IM3_TONES_HZ = (400e3, 750e3)
IM3_TONE_PEAK = 0.1
# the code sweep's grid, fine enough that a code step reads within 0.05 LSB
SWEEP = "dec 200 1k 1meg"
# the final sweep at the chosen code: 200 points a decade read the passband's deviation from the
# ideal Butterworth within 0.002 dB, where 40 left 0.01 dB of interpolation error at the cutoff
FINAL_SWEEP = "dec 200 1k 10meg"
CODES = 32
# the code steps in the stopband are read at the sweep's last point, where both biquads are far
# past their f0 at every code: at code 0 at fast_hot the cutoff is about 234 kHz
STOPBAND_HZ = 1e6

# blocks of the noise breakdown: (figure, kinds of instance, path in the filter), first match
# wins; the bench's own source resistance is kept apart from the rest of the IP
NOISE_GROUPS = [
    ("op1", None, "xf.x1.xop."),
    ("op2", None, "xf.x2.xop."),
    ("res1", "r", "xf.x1.xnet."),
    ("res2", "r", "xf.x2.xnet."),
    ("source", "r", "rin"),
]

CIRCUIT = """\
* filter with its bias and common-mode reference
.param code=13 amp1=0 amp2=0 freq1=1k freq2=1k
.include {root}/cells/filter.spice
.include {root}/cells/biquad1.spice
.include {root}/cells/biquad2.spice
.include {root}/cells/opamp.spice

vsup vdd 0 {{vdd}}
vref_src vref_src 0 1.2
rref vref_src vref 100
iib 0 ibias 2u
rib ibias 0 100meg
xbias ibias vdd ib_f1 ib_f2 ib_rep ib_cmp ib_hold vdd 0 bias
xref vref 0 vcm rinp rinn thp thn 0 refdiv
xhold vcm hold ib_hold hold vdd 0 holdbuf

.include {root}/benches/code_word.inc

* differential drive around vcm through 1 kOhm a side
vdm vd 0 dc 0 ac 1 sin(0 {{amp1}} {{freq1}})
vdm2 vd2 vd dc 0 sin(0 {{amp2}} {{freq2}})
ep inp_src vcm_copy vd2 0 0.5
en inn_src vcm_copy vd2 0 -0.5
ecm vcm_copy 0 vcm 0 1
rinp inp_src inp 1k
rinn inn_src inn 1k

xf inp inn outp outn vcm hold ib_f1 ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd 0 filter
cloadp outp 0 2p
cloadn outn 0 2p
"""

SEARCH = """\
set wr_singlescale
let best = -1
let best_err = 1e12
let code_now = 0
while code_now < {codes}
  alterparam code = $&code_now
  reset
  ac {sweep}
  let hmag_code = abs(v(outp) - v(outn))
  let rel = db(hmag_code) - db(hmag_code[0])
  meas ac fc_now when rel = -3.0103 fall = 1
  set appendwrite
  wrdata sweep.txt hmag_code
  unset appendwrite
  echo "search code $&code_now fc $&fc_now"
  let err = abs(fc_now - {target})
  if err < best_err
    let best_err = err
    let best = code_now
  end
  let code_now = code_now + 1
end
echo "chosen code $&best"
alterparam code = $&best
reset
op
let cm1 = (v(xf.midp) + v(xf.midn)) / 2 - v(vcm)
let cm2 = (v(outp) + v(outn)) / 2 - v(vcm)
echo "cm check $&cm1 $&cm2"
ac {final_sweep}
let h = v(outp) - v(outn)
let hmag = abs(h)
wrdata ac.txt hmag
"""

# a 10 ns step for thd, 1 ns for im3 and reltol 1e-5 moved the figures by 0.12 dB at most
MODES = {
    "ac": "",
    "noise": """\
noise v(outp, outn) vdm dec 40 1 200k
setplot previous
wrdata noise.txt inoise_spectrum
* each device's output noise over the specification's band, for the breakdown
noise v(outp, outn) vdm dec 40 1k 100k 1
print all > noise_devices.txt
""",
    "thd": """\
meas ac tone_gain find hmag at = {freq}
let tone_amp = {peak} / tone_gain
alterparam amp1 = $&tone_amp
alterparam freq1 = {freq}
reset
tran 50n 300u
let vout = v(outp) - v(outn)
* the lowest and highest of the nodes that the banks' switches and junctions sit on: the virtual
* grounds and inner nodes of both biquads, and the hold node
let low = v(hold)
let high = v(hold)
foreach node xf.x1.vm xf.x1.vp xf.x1.xnet.xp xf.x1.xnet.xn xf.x2.vm xf.x2.vp xf.x2.xnet.xp xf.x2.xnet.xn
  let low = (low + v($node) - abs(low - v($node))) / 2
  let high = (high + v($node) + abs(high - v($node))) / 2
end
wrdata thd.txt vout low high
""",
    "im3": """\
alterparam amp1 = {amp}
alterparam freq1 = {f1}
alterparam amp2 = {amp}
alterparam freq2 = {f2}
reset
tran 5n 160u 0 5n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata im3.txt vin vout
""",
}


def tone_scale():
    """Tone level against the specification's, from `--at tone_db=N` (0 dB in CI)."""
    text = os.environ.get("SIGNOFF_TONE_DB", "0")
    try:
        level = float(text)
    except ValueError:
        raise SystemExit(f"tone_db must be a number of dB, not {text!r}")
    if not -40 <= level <= 20:
        raise SystemExit(f"tone_db {level} is outside -40 to 20 dB")
    if level:
        print(f"note: tones {level:+.1f} dB from the specification's level")
    return 10 ** (level / 20)


def search_deck(title, header, netlist, after="", solver_klu=True):
    """The filter's deck: the search for the code nearest 100 kHz, then `after` at that code.

    KLU, ngspice's sparse solver for larger circuits, shortens the transients on the drawn banks'
    extraction; it breaks .noise, so the noise bench keeps ngspice's own solver.
    """
    control = SEARCH.format(target=TARGET_HZ, codes=CODES, sweep=SWEEP, final_sweep=FINAL_SWEEP) + after
    return (
        f"{title}\n"
        f".include {header}\n.include {netlist}\n"
        + (".option klu\n" if solver_klu else "")
        + CIRCUIT.format(root=ROOT)
        + ".control\n" + control + ".endc\n.end\n"
    )


def deck(mode, header, netlist):
    if mode == "thd":
        # the tone's amplitude follows from the gain at the chosen code, for 0.6 Vpp differential out
        after = MODES["thd"].format(peak=THD_OUT_PEAK * tone_scale(), freq=THD_TONE_HZ)
    elif mode == "im3":
        amp = IM3_TONE_PEAK * tone_scale()
        after = MODES["im3"].format(amp=amp, f1=IM3_TONES_HZ[0], f2=IM3_TONES_HZ[1])
    else:
        after = MODES[mode]
    return search_deck(f"{mode} bench of the filter", header, netlist, after, solver_klu=mode != "noise")


def run_ngspice(work, name, text):
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    )
    path = work / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}, see {work / (name + '.log')}")
    return log


def chosen(log):
    code = re.findall(r"^chosen code (\S+)", log, re.M)
    cm = re.findall(r"^cm check (\S+) (\S+)", log, re.M)
    if not code or not cm:
        raise SystemExit("the code search or the common-mode check printed nothing")
    code = int(round(float(code[-1])))
    if code < 0:
        raise SystemExit("no code gave a -3 dB crossing")
    cm_error = max(abs(float(x)) for x in cm[-1])
    print(f"note: code {code}, largest output common-mode error {cm_error * 1e3:.2f} mV")
    if cm_error > CM_LIMIT_V:
        raise SystemExit(f"an output common mode is {cm_error * 1e3:.1f} mV from vcm, over 10 mV")
    return code


def ac_response(work):
    data = np.loadtxt(work / "ac.txt")
    return data[:, 0], data[:, 1]


def sweep_responses(work):
    """Frequency grid and one magnitude response a code, from the search's sweep."""
    data = np.loadtxt(work / "sweep.txt", ndmin=2)
    if data.shape[1] != 2:
        raise MeasureError("the code sweep holds other than two columns")
    freq, responses = split_sweeps(data[:, 0], data[:, 1])
    if len(responses) != CODES:
        raise MeasureError(f"the code sweep holds {len(responses)} responses, not {CODES}")
    return freq, responses


def cutoffs_of(freq, responses):
    """Cutoff at every code of the search, from its responses on the sweep's grid."""
    return [cutoff_from_ac(freq, magnitude) for magnitude in responses]


def sweep_cutoffs(work):
    """Cutoff at every code of the search, read from its sweep."""
    return cutoffs_of(*sweep_responses(work))


def stopband_gains(freq, responses):
    """Magnitude at STOPBAND_HZ against the sweep's first point, at every code of the search."""
    index = int(np.argmin(np.abs(freq - STOPBAND_HZ)))
    if abs(freq[index] / STOPBAND_HZ - 1) > 1e-6:
        raise MeasureError(f"the code sweep has no point at {STOPBAND_HZ / 1e3:g} kHz")
    return responses[:, index] / responses[:, 0]


def refuse_schematics(bench, netlist, drawn=DRAWN_FILTER):
    """Rows are judged on the drawn cells' extraction, so a netlist with a drawn cell's schematic is refused."""
    cells = Path(netlist).read_text()
    for cell in drawn:
        try:
            require_extracted(cells, cell, (ROOT / "cells" / f"{cell}.spice").read_text())
        except NetlistError as error:
            raise SystemExit(f"{bench}: {error}; this bench measures drawn cells from their extraction only")


def main(mode):
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    refuse_schematics(mode, netlist)
    log = run_ngspice(work, mode, deck(mode, header, netlist))
    code = chosen(log)
    freq, mag = ac_response(work)
    try:
        if mode == "ac":
            fc = cutoff_from_ac(freq, mag)
            gain_10k = 20 * np.log10(np.interp(10e3, freq, mag))
            gain_1m = 20 * np.log10(np.interp(1e6, freq, mag))
            print(f"fc_khz = {fc / 1e3:.3f}")
            print(f"gain_10k_db = {gain_10k:.3f}")
            print(f"atten_1m_db = {gain_10k - gain_1m:.2f}")
            deviation, deviation_at, _ = butterworth_deviation(freq, mag)
            print(f"note: passband deviation from the ideal Butterworth at {fc / 1e3:.3f} kHz peaks at "
                  f"{deviation_at / 1e3:.1f} kHz, {deviation:+.4f} dB")
            print(f"bw_dev_db = {abs(deviation):.4f}")
            sweep_freq, responses = sweep_responses(work)
            cutoffs = cutoffs_of(sweep_freq, responses)
            step_code, step_error = worst_code_step(cutoffs)
            print(f"note: worst code step {step_code} to {step_code + 1}, {cutoffs[step_code] / 1e3:.3f} to "
                  f"{cutoffs[step_code + 1] / 1e3:.3f} kHz, {step_error:+.4f} LSB from one unit")
            print(f"step_err_lsb = {abs(step_error):.4f}")
            stop_code, stop_error = worst_step(stopband_step_errors(stopband_gains(sweep_freq, responses)))
            print(f"note: worst code step in the stopband ({STOPBAND_HZ / 1e3:g} kHz) {stop_code} to "
                  f"{stop_code + 1}, {stop_error:+.4f} LSB from one unit")
            print(f"stop_step_err_lsb = {abs(stop_error):.4f}")
        elif mode == "noise":
            data = np.loadtxt(work / "noise.txt")
            vn = integrated_noise(data[:, 0], data[:, 1])
            print(f"vn_in_uvrms = {vn * 1e6:.2f}")
            total, devices = noise_devices((work / "noise_devices.txt").read_text())
            shares = noise_shares(total, devices, NOISE_GROUPS)
            print(f"note: output noise 1 to 100 kHz {total * 1e6:.1f} uVrms; shares of its power: op1 and op2 the "
                  "biquads' op-amps, res1 and res2 their resistors, source the bench's 1 kOhm a side")
            for label, share in shares.items():
                print(f"noise_share_{label}_pct = {share * 100:.2f}")
            print(f"noise_share_opamps_pct = {(shares['op1'] + shares['op2']) * 100:.2f}")
        elif mode == "thd":
            data = np.loadtxt(work / "thd.txt")
            ratios = harmonic_ratios(data[:, 0], data[:, 1], THD_TONE_HZ, cycles=4)
            levels = ", ".join(f"hd{k} {20 * np.log10(max(ratios[k], 1e-15)):.1f}" for k in (2, 3, 5))
            print(f"note: harmonics against the tone (dB): {levels}")
            print(f"thd_db = {thd_db(data[:, 0], data[:, 1], THD_TONE_HZ, cycles=4):.2f}")
            # an nfet switch or junction of a bank conducts where its node leaves this range
            print(f"switch_node_min_v = {data[:, 2].min():.4f}")
            print(f"switch_node_max_v = {data[:, 3].max():.4f}")
        elif mode == "im3":
            data = np.loadtxt(work / "im3.txt")
            f1, f2 = IM3_TONES_HZ
            gain = float(np.interp(abs(2 * f1 - f2), freq, mag))
            print(f"im3_dbc = {im3_dbc(data[:, 0], data[:, 1], data[:, 2], f1, f2, gain):.2f}")
    except MeasureError as error:
        raise SystemExit(f"{mode}: {error}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit("usage: filter_bench.py ac|noise|thd|im3")
    sys.exit(main(sys.argv[1]))
