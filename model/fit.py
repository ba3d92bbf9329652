"""Parameters of the Verilog-A model, fitted from block simulations at the bench's corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sundew.netlist import DRAWN_WHOLE, NetlistError, require_extracted

ROOT = Path(__file__).resolve().parents[1]

# cells a unit and the fixed units of each bank
BANKS = {"capbank2": (2, 16), "capbank7": (7, 16), "capbank14": (14, 16), "capbank_rep": (2, 15.5)}
# each bank's ports after its code bits: the c2 banks hold open plates at hold, the c1 banks
# short them to their top plate, and the replica's pulls them to vdd
BANK_PORTS = {"capbank2": "n4 n3 n2 n1 n0 hold", "capbank7": "n4 n3 n2 n1 n0", "capbank14": "n4 n3 n2 n1 n0",
              "capbank_rep": "vdd"}
BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
REPLICA_CODES = (0, 31)
# the replica's input resistors in unit segments by resistance: 92 of 54 um and one of 74 um
REPLICA_SEGMENTS = 93.3636
MISMATCH_DRAWS = 32
GAIN_FREQS = (10.0, 100e3)


class FitError(RuntimeError):
    pass


# measurements

def _finite(name, *arrays):
    out = []
    for array in arrays:
        a = np.asarray(array, dtype=float)
        if a.ndim != 1 or a.size == 0:
            raise FitError(f"{name}: need one-dimensional data")
        if not np.all(np.isfinite(a)):
            raise FitError(f"{name}: data holds nan or inf")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise FitError(f"{name}: arrays differ in length")
    return out


def line_fit(x, y):
    """Intercept and slope of the least-squares line through (x, y)."""
    x, y = _finite("line fit", x, y)
    if np.unique(x).size < 2:
        raise FitError("line fit: need at least two distinct x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def single_pole(freq_low, gain_low, freq_high, gain_high):
    """A0 and GBW in Hz of a one-pole gain, from its complex value at a low and a high frequency.

    1/A = 1/A0 + j f / GBW, so A0 comes from the real part at the low frequency and GBW from the
    imaginary part at the high one.
    """
    if not 0 < freq_low < freq_high:
        raise FitError("single pole: need 0 < low frequency < high frequency")
    for value in (gain_low, gain_high):
        if not np.isfinite(value) or value == 0:
            raise FitError("single pole: gain is zero or not finite")
    inverse_low = 1 / complex(gain_low)
    inverse_high = 1 / complex(gain_high)
    if inverse_low.real <= 0:
        raise FitError("single pole: gain at the low frequency is not positive")
    if inverse_high.imag <= 0:
        raise FitError("single pole: gain at the high frequency does not lag")
    return 1 / inverse_low.real, freq_high / inverse_high.imag


def ramp_time_constant(t, v, drive, start, stop):
    """Integrator time constant drive / slope, the slope taken between times start and stop."""
    t, v = _finite("ramp", t, v)
    if np.any(np.diff(t) <= 0):
        raise FitError("ramp: time must rise strictly")
    if not t[0] <= start < stop <= t[-1]:
        raise FitError("ramp: window outside the record")
    slope = (np.interp(stop, t, v) - np.interp(start, t, v)) / (stop - start)
    if slope == 0 or drive == 0 or np.sign(slope) != np.sign(drive):
        raise FitError("ramp: output does not move with its drive")
    return float(drive / slope)


def sample_sigma(values):
    """Sample standard deviation of at least three draws."""
    (values,) = _finite("draws", values)
    if values.size < 3:
        raise FitError("draws: need at least three")
    return float(np.std(values, ddof=1))


def level_crossing(x, y, level):
    """x at which y, sampled at rising x, first crosses level, by linear interpolation."""
    x, y = _finite("crossing", x, y)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise FitError("crossing: x must rise strictly over at least two points")
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise FitError("crossing: y never crosses the level")
    i = changes[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# simulation

def echoed(log):
    """Every 'name = value' line of an ngspice log, the last of each name."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


def cpu_seconds():
    """CPU time of this process and of every ngspice it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def run_ngspice(work, name, text):
    """Run a deck in work and return its log. ngspice reads signoff's init, which loads the model."""
    path = Path(work) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(work) / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        raise FitError(f"ngspice failed on {name}, see {Path(work) / (name + '.log')}")
    return log


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


class Corner:
    """Paths and conditions that signoff gives a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.work = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise FitError(f"{error.args[0]} is not set; run this through signoff") from None
        except ValueError as error:
            raise FitError(f"bad corner value: {error}") from None
        self.name = environ.get("SIGNOFF_CORNER", "")

    def require_extracted_cells(self):
        cells = Path(self.netlist).read_text()
        for cell in DRAWN_WHOLE:
            try:
                require_extracted(cells, cell, (ROOT / "cells" / f"{cell}.spice").read_text())
            except NetlistError as error:
                raise FitError(f"{error}; the model is fitted to drawn cells' extraction only") from None

    def deck(self, title, body, mismatch=False):
        # the kit's mismatch is switched on after the header, whose seed stays
        lines = [title, f".include {self.header}"]
        if mismatch:
            lines.append(".param MC_MM_SWITCH=1")
        lines.append(f".include {self.netlist}")
        return "\n".join(lines) + "\n" + body


def bits(vdd, code, prefix="b"):
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {vdd * ((code >> k) & 1)}" for k in range(5))


RESISTOR = """\
xseg a b 0 sky130_fd_pr__res_high_po w=0.35 l=54
va a 0 dc 0.65 ac 1
vb b 0 dc 0.55
.control
op
let rseg = 0.1 / i(vb)
echo "rseg = $&rseg"
ac lin 1 100k 100k
let cseg = 2 * imag(-i(va)) / (2 * pi * 100e3)
echo "cseg = $&cseg"
.endc
.end
"""

BANK_DECK = """\
.param code=0
vsup vdd 0 {{vdd}}
vtop top 0 dc 0.6 ac 1
vsw sw 0 dc 0.6 ac 0
vhold hold 0 dc 0.6
.include {root}/benches/code_word.inc
{banks}
.control
let w = 2 * pi * 100e3
foreach code {codes}
  alterparam code = $code
  reset
  alter vtop acmag = 1
  alter vsw acmag = 0
  ac lin 1 100k 100k
{top}
  alter vtop acmag = 0
  alter vsw acmag = 1
  ac lin 1 100k 100k
{sw}
end
.endc
.end
"""

OPAMP = """\
.include {root}/cells/opamp.spice
vsup vdd 0 {{vdd}}
ibias ib 0 2u
vcm vcm 0 0.6
vsource source 0 dc 0.6 ac 0.5
vsource_neg source_neg 0 dc 0.6 ac 0.5 180
vnext vcm_next 0 0.6

* inverting stage of gain 1, as the op-amp sits in the filter, with ammeters at its inputs
xamp pin nin outp outn vcm ib vdd 0 opamp
vsense_p inp pin 0
vsense_n inn nin 0
.subckt four a b
xa a m1 0 sky130_fd_pr__res_high_po w=0.35 l=54
xb m1 m2 0 sky130_fd_pr__res_high_po w=0.35 l=54
xc m2 m3 0 sky130_fd_pr__res_high_po w=0.35 l=54
xd m3 b 0 sky130_fd_pr__res_high_po w=0.35 l=54
.ends four
xinput_p source inn four
xinput_n source_neg inp four
xfeedback_p outp inn four
xfeedback_n outn inp four
xintegrate_p outp inn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xintegrate_n outn inp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=56 mult=56
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=75 mult=75
xnext_p outp vcm_next four
xnext_n outn vcm_next four
cwire_inp inp 0 15f
cwire_inn inn 0 15f

.control
foreach freq {freqs}
  ac lin 1 $freq $freq
  let gain = (v(outp) - v(outn)) / (v(pin) - v(nin))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  let cin = (imag(i(vsense_p) / v(pin)) + imag(i(vsense_n) / v(nin))) / (4 * pi * $freq)
  echo "gain_re_$freq = $&gain_re"
  echo "gain_im_$freq = $&gain_im"
  echo "cin_$freq = $&cin"
end
.endc
.end
"""

REPLICA = """\
.include {root}/cells/replica.spice
.include {root}/cells/opamp.spice
vsup vdd 0 {{vdd}}
vcm vcm 0 0.6
vref_src vref_src 0 1.2
rref vref_src vref 100

* reset for 0.5 us, then the ramp
vreset reset_source 0 pwl(0 {{vdd}} 0.5u {{vdd}} 0.502u 0)
rreset reset_source rst 1k
vhigh high 0 {{vdd}}
{replicas}
.control
save vdd {saved}
tran 2n 2.1u
{measures}
.endc
.end
"""

REPLICA_ONE = """\
xref{code} vref vdd vcm{code} rinp{code} rinn{code} thp{code} thn{code} 0 refdiv
ibias{code} ib{code} 0 2u
rcode{code} {level} d{code} 1k
xrep{code} rinp{code} rinn{code} thp{code} thn{code} outp{code} outn{code} vcm ib{code} rst \
d{code} d{code} d{code} d{code} d{code} vdd 0 replica
cload{code}p outp{code} 0 50f
cload{code}n outn{code} 0 50f"""

REPLICA_MEASURE = """\
let diff{code} = v(outp{code}) - v(outn{code})
let drive{code}_vec = v(rinp{code}) - v(rinn{code})
wrdata replica{code}.txt diff{code}
meas tran drive{code} avg drive{code}_vec from=1u to=2u
meas tran rinp{code} find v(rinp{code}) at=1.5u
meas tran rinn{code} find v(rinn{code}) at=1.5u
meas tran thp{code} find v(thp{code}) at=0.45u
meas tran thn{code} find v(thn{code}) at=0.45u
"""

# Offsets are drawn from the kit's own mismatch in these decks: MC_MM_SWITCH is set after the
# header, which keeps its seed, so every instance below is a fixed draw. Each op-amp is a
# unity-gain buffer as in the replica's reset, whose output difference is its offset.
OPAMP_OFFSETS = """\
.include {root}/cells/opamp.spice
vsup vdd 0 {{vdd}}
vcm vcm 0 0.6
{instances}
.control
op
{prints}
.endc
.end
"""

OPAMP_OFFSET = """\
iop{i} ibop{i} 0 2u
xop{i} outn{i} outp{i} outp{i} outn{i} vcm ibop{i} vdd 0 opamp"""

# Each comparator decides between inputs around vcm whose difference a fixture integrator
# moves against every decision, by a step that halves each cycle: a successive approximation
# of the input at which it trips, within 10 uV after 9 decisions. The clock stays low for
# 220 ns before each strobe, since a shorter reset of the latch left it a memory of its last
# decision worth up to 0.3 mV; 220 ns agrees with a 1 us clock within 0.04 mV. A static
# balance of the two inner nodes overstates the offset several times, since the latch's own
# mismatch counts there in full.
COMPARATOR_OFFSETS = """\
vsup vdd 0 {{vdd}}
vclock clk 0 pulse(0 {{vdd}} {low:g} 1n 1n {high:g} {period:g})
brate rate 0 v = u(time-{low:g})*exp(-(time-{low:g})/{halving:g})
{instances}
.control
tran 0.5n {stop:g}
{prints}
.endc
.end
"""

COMPARATOR_OFFSET = """\
icmp{i} ibcmp{i} 0 2u
binp{i} inp{i} 0 v = 0.6 + v(trial{i})/2
binn{i} inn{i} 0 v = 0.6 - v(trial{i})/2
ctrial{i} trial{i} 0 1n
btrial{i} 0 trial{i} i = -{rate:g}*v(rate)*(2*v(q{i})/{vdd:g}-1)
xcmp{i} inp{i} inn{i} clk ibcmp{i} q{i} vdd 0 comparator
cflop{i} q{i} 0 5f"""

COMPARATOR_DRAWS = 24
COMPARATOR_CYCLES = 9
COMPARATOR_FIRST_STEP = 4.3e-3
COMPARATOR_LOW, COMPARATOR_HIGH = 220e-9, 80e-9


def fit_resistor(corner):
    log = run_ngspice(corner.work, "fit_resistor", corner.deck("unit resistor segment", RESISTOR))
    rseg, cseg = need(echoed(log), ("rseg", "cseg"), "fit_resistor")
    if not 1e3 < rseg < 1e6 or not 0 <= cseg < 1e-12:
        raise FitError(f"unit segment of {rseg:g} Ohm and {cseg:g} F is not a res_high_po segment")
    return {"rseg": rseg, "cseg": cseg}


def fit_banks(corner):
    """Top-to-switch, top and switch capacitance of each bank, each a line in its closed cells."""
    banks, top, sw = [], [], []
    for name in BANKS:
        banks.append(f"vt_{name} top t_{name} 0\nvs_{name} sw s_{name} 0\n"
                     f"x_{name} t_{name} s_{name} d4 d3 d2 d1 d0 {BANK_PORTS[name]} 0 {name}")
        top.append(f'  let ts = -imag(i(vs_{name})) / w\n  let total = imag(i(vt_{name})) / w\n'
                   f'  echo "{name}_$code ts $&ts top $&total"')
        sw.append(f'  let total = imag(i(vs_{name})) / w\n  echo "{name}_$code sw $&total"')
    text = BANK_DECK.format(root=ROOT, banks="\n".join(banks), codes=" ".join(map(str, BANK_CODES)),
                            top="\n".join(top), sw="\n".join(sw))
    log = run_ngspice(corner.work, "fit_banks", corner.deck("capacitor banks at codes", text))
    params, fits = {}, {}
    for name, (cells, fixed) in BANKS.items():
        ts, top_total, sw_total = {}, {}, {}
        for code, a, b in re.findall(rf"^{name}_(\d+) ts (\S+) top (\S+)", log, re.M):
            ts[int(code)], top_total[int(code)] = float(a), float(b)
        for code, a in re.findall(rf"^{name}_(\d+) sw (\S+)", log, re.M):
            sw_total[int(code)] = float(a)
        if any(set(d) != set(BANK_CODES) for d in (ts, top_total, sw_total)):
            raise FitError(f"fit_banks printed no capacitance for some codes of {name}")
        closed = np.array([cells * (fixed + code) for code in BANK_CODES])
        c_ts = np.array([ts[code] for code in BANK_CODES])
        c_top = np.array([top_total[code] - ts[code] for code in BANK_CODES])
        c_sw = np.array([sw_total[code] - ts[code] for code in BANK_CODES])
        key = name.replace("capbank", "c").replace("c_rep", "crep_bank")
        params[f"{key}_fixed"], params[f"{key}_cell"] = line_fit(closed, c_ts)
        params[f"{key}_top"], params[f"{key}_top_cell"] = line_fit(closed, c_top)
        params[f"{key}_sw"], params[f"{key}_sw_cell"] = line_fit(closed, c_sw)
        fits[name] = (closed, c_ts)
    # one unit cell, top to switch side, as the filter banks give it; each bank keeps its own
    # fixed part against it
    params["cunit"] = float(np.mean([params["c2_cell"], params["c7_cell"], params["c14_cell"]]))
    for name, (closed, c_ts) in fits.items():
        key = name.replace("capbank", "c").replace("c_rep", "crep_bank")
        fixed = float(np.mean(c_ts - params["cunit"] * closed))
        params[f"{key}_fixed"] = fixed
        # a bank whose bits are not binary shows here, and the model keeps the straight line
        params[f"{key}_departure"] = float(np.max(np.abs(fixed + params["cunit"] * closed - c_ts) / c_ts))
    return params


def fit_opamp(corner):
    text = OPAMP.format(root=ROOT, freqs=" ".join(f"{f:g}" for f in GAIN_FREQS))
    log = run_ngspice(corner.work, "fit_opamp", corner.deck("op-amp in place", text))
    values = echoed(log)
    low, high = (f"{f:g}" for f in GAIN_FREQS)
    names = [f"gain_re_{low}", f"gain_im_{low}", f"gain_re_{high}", f"gain_im_{high}", f"cin_{high}"]
    re_low, im_low, re_high, im_high, cin = need(values, names, "fit_opamp")
    a0, gbw = single_pole(GAIN_FREQS[0], complex(re_low, im_low), GAIN_FREQS[1], complex(re_high, im_high))
    if cin < 0:
        raise FitError(f"op-amp input capacitance {cin:g} F is negative")
    return {"a0": a0, "gbw": gbw, "cin": cin}


def fit_replica(corner, rseg):
    """Time constant at two codes; the model's replica capacitance follows from it and the resistors."""
    replicas, measures = [], []
    for code in REPLICA_CODES:
        level = "high" if code else "0"
        replicas.append(REPLICA_ONE.format(code=code, level=level))
        measures.append(REPLICA_MEASURE.format(code=code))
    saved = " ".join(f"outp{c} outn{c} rinp{c} rinn{c} thp{c} thn{c}" for c in REPLICA_CODES)
    text = REPLICA.format(root=ROOT, replicas="\n".join(replicas), saved=saved,
                          measures="\n".join(measures))
    log = run_ngspice(corner.work, "fit_replica", corner.deck("replica time constant", text))
    values = echoed(log)
    taus = []
    for code in REPLICA_CODES:
        (drive,) = need(values, [f"drive{code}"], "fit_replica")
        data = np.loadtxt(Path(corner.work) / f"replica{code}.txt", ndmin=2)
        if data.shape[1] < 2:
            raise FitError(f"replica{code}.txt holds no ramp")
        taus.append(ramp_time_constant(data[:, 0], data[:, 1], drive, 1.0e-6, 2.0e-6))
    rin = REPLICA_SEGMENTS * rseg
    cells = [31 + 2 * code for code in REPLICA_CODES]
    fixed, per_cell = line_fit(cells, [tau / rin for tau in taus])
    taps = dict(zip(("rinp", "rinn", "thp", "thn"),
                    need(values, [f"{name}{REPLICA_CODES[0]}" for name in ("rinp", "rinn", "thp", "thn")],
                         "fit_replica")))
    params = {"crep_fixed": fixed, "crep_cell": per_cell}
    params.update({f"tap_{name}": value for name, value in taps.items()})
    for code, tau in zip(REPLICA_CODES, taus):
        params[f"tau_rep_{code}"] = tau
    return params


def fit_offsets(corner, draws=MISMATCH_DRAWS, comparator_draws=COMPARATOR_DRAWS):
    period = COMPARATOR_LOW + COMPARATOR_HIGH
    halving = period / np.log(2)
    # the first cycle moves the trial by rate * halving / 2 on 1 nF, and all cycles by twice that
    rate = COMPARATOR_FIRST_STEP * 1e-9 / (halving / 2)
    settled = COMPARATOR_LOW + COMPARATOR_CYCLES * period - 10e-9
    decks = {
        "rep": OPAMP_OFFSETS.format(
            root=ROOT, instances="\n".join(OPAMP_OFFSET.format(i=i) for i in range(draws)),
            prints="\n".join(f'let vos{i} = v(outp{i}) - v(outn{i})\necho "vos{i} = $&vos{i}"'
                              for i in range(draws))),
        "cmp": COMPARATOR_OFFSETS.format(
            low=COMPARATOR_LOW, high=COMPARATOR_HIGH - 1e-9, period=period, halving=halving,
            stop=settled + 5e-9,
            instances="\n".join(COMPARATOR_OFFSET.format(i=i, rate=rate, vdd=corner.vdd)
                                 for i in range(comparator_draws)),
            prints="\n".join(f"meas tran vos{i} find v(trial{i}) at={settled:g}"
                              for i in range(comparator_draws))),
    }
    counts = {"rep": draws, "cmp": comparator_draws}
    params = {}
    for name, text in decks.items():
        deck = f"fit_offsets_{name}"
        log = run_ngspice(corner.work, deck, corner.deck(f"{name} offsets under mismatch", text, mismatch=True))
        offsets = need(echoed(log), [f"vos{i}" for i in range(counts[name])], deck)
        limit = 1.8 * COMPARATOR_FIRST_STEP if name == "cmp" else 0.05
        if max(abs(v) for v in offsets) > limit:
            raise FitError(f"{deck}: an offset of {max(abs(v) for v in offsets):g} V, beyond what it can measure")
        params[f"sigma_vos_{name}"] = sample_sigma(offsets)
        params[f"mean_vos_{name}"] = float(np.mean(offsets))
    return params


def fit(corner):
    """Every model parameter at the corner, from the transistors."""
    corner.require_extracted_cells()
    params = {"vdd": corner.vdd, "temp": corner.temp}
    params.update(fit_resistor(corner))
    params.update(fit_banks(corner))
    params.update(fit_opamp(corner))
    params.update(fit_replica(corner, params["rseg"]))
    params.update(fit_offsets(corner))
    return params


def describe(params):
    """note: lines with the fitted parameters."""
    p = params
    return [
        f"note: unit segment {p['rseg'] / 1e3:.3f} kOhm with {p['cseg'] * 1e15:.2f} fF, "
        f"unit cell {p['cunit'] * 1e15:.3f} fF",
        f"note: op-amp A0 {20 * np.log10(p['a0']):.1f} dB, GBW {p['gbw'] / 1e6:.3f} MHz, "
        f"input {p['cin'] * 1e12:.3f} pF",
        "note: largest departure of a bank from one unit cell a closed cell: "
        + ", ".join(f"{key} {p[f'{key}_departure']:.3%}" for key in ("c2", "c7", "c14", "crep_bank")),
        "note: replica time constant "
        + ", ".join(f"{p[f'tau_rep_{c}'] * 1e6:.4f} us at code {c}" for c in REPLICA_CODES),
        f"note: offset sigma from draws of the kit's mismatch: comparator trip point "
        f"{p['sigma_vos_cmp'] * 1e3:.3f} mV ({COMPARATOR_DRAWS} draws), replica op-amp "
        f"{p['sigma_vos_rep'] * 1e3:.3f} mV ({MISMATCH_DRAWS} draws)",
    ]
