"""The compiled Verilog-A model against the equations of the circuit it stands for."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "sundew.osdi"
BOLTZMANN = 1.380649e-23


def simulate(tmp_path, body, control):
    assert OSDI.exists(), f"{OSDI} is not built (make model)"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"model test\n{body}\n.control\npre_osdi {OSDI}\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)
            if re.match(r"^[-+0-9.eE]+$", value)}


RSEG, CUNIT = 50e3, 25e-15
BIQUAD = f"""\
.model amp sundew_opamp a0=1e7 gbw=1e13
.model net sundew_biquad n1=6 n2=24 n3=2 k1=7 k2=2 rseg={RSEG} cunit={CUNIT} cseg=0
+ cwire_x=0 cwire_vg=0 cwire_out=0
vcm vcm 0 0.6
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
vb4 d4 0 0
vb3 d3 0 1.8
vb2 d2 0 1.8
vb1 d1 0 0
vb0 d0 0 1.8
nop vp vm outp outn vcm amp
nnet inp inn outp outn vp vm d4 d3 d2 d1 d0 net
"""


def mfb(freq, r1, r2, r3, c1, c2):
    s = 2j * np.pi * freq
    return -(r2 / r1) / (s * s * r2 * r3 * c1 * c2 + s * c2 * (r2 + r3 + r2 * r3 / r1) + 1)


def test_biquad_follows_the_mfb_equations(tmp_path):
    values = simulate(tmp_path, BIQUAD, """\
ac lin 1 50k 50k
let h = (v(outp) - v(outn))
let h_re = real(h)
let h_im = imag(h)
print h_re h_im""")
    # code 13: c2 = 2 x 29 cells, c1/2 = 7 x 29 cells across, 14 x 29 in the half circuit
    expected = mfb(50e3, 6 * RSEG, 24 * RSEG, 2 * RSEG, 14 * 29 * CUNIT, 2 * 29 * CUNIT)
    found = complex(values["h_re"], values["h_im"])
    assert abs(found - expected) / abs(expected) < 1e-4


def test_biquad_resistor_noise(tmp_path):
    values = simulate(tmp_path, BIQUAD + ".temp 27\n", """\
noise v(outp, outn) vip lin 1 10 10
print onoise_spectrum""")
    fourkt = 4 * BOLTZMANN * 300.15
    r1, r2, r3 = 6 * RSEG, 24 * RSEG, 2 * RSEG
    gain = r2 / r1
    # at low frequency r1 and r2 reach the output through r2, r3 through the noise gain 1 + K
    half = fourkt * (r2 ** 2 / r1 + r2 + r3 * (1 + gain) ** 2)
    assert values["onoise_spectrum"] == pytest.approx(np.sqrt(2 * half), rel=1e-3)


REPLICA = """\
.model amp sundew_opamp a0=1e5 gbw=50e6 vos={vos}
.model net sundew_replica nseg=93 rseg=50e3 cunit=25e-15 c_fixed=0
vcm vcm 0 0.6
vrinp rinp 0 0.96
vrinn rinn 0 0.24
vthp thp 0 0.78
vthn thn 0 0.42
vrst rst 0 pwl(0 1.8 0.5u 1.8 0.502u 0)
vb d 0 0
nop vp vm outp outn vcm amp
nnet rinp rinn thp thn outp outn vp vm rst d d d d d net
"""

REPLICA_RUN = """\
tran 2n 4.5u
let difference = v(outp) - v(outn)
meas tran start find difference at=0.6u
meas tran strobe find difference at=4.5u"""


@pytest.mark.parametrize("vos", [0.0, 0.01, -0.01])
def test_replica_stores_the_offset_once(tmp_path, vos):
    values = simulate(tmp_path, REPLICA.format(vos=vos), REPLICA_RUN)
    tau = 93 * 50e3 * 31 * 25e-15
    # the start is the threshold alone; the offset moves only the ramp's drive
    assert values["start"] == pytest.approx(-0.36 + (0.72 + vos) * 0.1e-6 / tau, abs=2e-3)
    assert values["strobe"] == pytest.approx(-0.36 + (0.72 + vos) * 4e-6 / tau, abs=2e-3)


COMPARATOR = """\
.model cmp sundew_comparator vos={vos}
vinp inp 0 pwl(0 0.6005 1.5u 0.6005 1.51u 0.5995)
vinn inn 0 0.6
vclk clk 0 pulse(0 1.8 1u 1n 1n 1u 2u)
ncmp inp inn clk q cmp
"""


@pytest.mark.parametrize("vos, decided", [(0.0, 1), (1e-3, 0), (-1e-3, 1)])
def test_comparator_holds_its_decision(tmp_path, vos, decided):
    values = simulate(tmp_path, COMPARATOR.format(vos=vos), """\
tran 1n 2u
meas tran q_held find v(q) at=1.9u""")
    # the input falls by 1 mV while the clock is high, after the rising edge that decided
    assert values["q_held"] == pytest.approx(1.8 * decided, abs=0.01)
