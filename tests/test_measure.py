import sys
from pathlib import Path

import numpy as np
import pytest

from sundew import measure


def butterworth_poles(order, fc):
    wc = 2 * np.pi * fc
    k = np.arange(order)
    return wc * np.exp(1j * np.pi * (2 * k + order + 1) / (2 * order))


def butterworth_step(t, fc, gain, order=4, delay=0.0):
    """Step response of an order-n Butterworth lowpass, from its poles' residues."""
    poles = butterworth_poles(order, fc)
    wc = 2 * np.pi * fc
    tau = np.clip(t - delay, 0, None)
    y = np.ones_like(tau, dtype=complex)
    for i, p in enumerate(poles):
        others = np.prod([p - q for j, q in enumerate(poles) if j != i])
        y += wc ** order / (p * others) * np.exp(p * tau)
    y = np.where(t >= delay, y, 0)
    return gain * y.real


def butterworth_mag(f, fc, order=4):
    return 1 / np.sqrt(1 + (f / fc) ** (2 * order))


def step_record(fc, gain=4.0, amplitude=0.04, rise=20e-9, length=80e-6):
    t = np.linspace(0, length, 40001)
    vin = amplitude * np.clip((t - 2e-6) / rise, 0, 1)
    # a fast edge is near enough to an ideal step for the filter; its shape divides out of H
    vout = amplitude * butterworth_step(t, fc, gain, delay=2e-6 + rise / 2)
    return t, vin, vout


@pytest.mark.parametrize("fc", [94e3, 100e3, 106e3, 50e3])
def test_step_cutoff(fc):
    t, vin, vout = step_record(fc)
    assert measure.cutoff_from_step(t, vin, vout) == pytest.approx(fc, rel=0.005)


def test_step_cutoff_sign_and_gain_do_not_matter():
    t, vin, vout = step_record(100e3, gain=-4.0)
    assert measure.cutoff_from_step(t, vin, vout) == pytest.approx(100e3, rel=0.005)
    t, vin, vout = step_record(100e3, gain=1.0)
    assert measure.cutoff_from_step(t, -vin, -vout) == pytest.approx(100e3, rel=0.005)


def test_step_cutoff_swapped_input_and_output():
    t, vin, vout = step_record(100e3)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_step(t, vout, vin)


def test_step_cutoff_unsettled():
    t, vin, vout = step_record(100e3, length=12e-6)
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.cutoff_from_step(t, vin, vout)


def test_step_cutoff_no_step():
    t = np.linspace(0, 80e-6, 1001)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.cutoff_from_step(t, np.zeros_like(t), np.zeros_like(t))


@pytest.mark.parametrize("bad", [[], [1.0], [np.nan, 1.0, 2.0]])
def test_step_cutoff_garbled(bad):
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_step(bad, bad, bad)


def test_step_cutoff_unequal_lengths():
    t, vin, vout = step_record(100e3)
    with pytest.raises(measure.MeasureError, match="length"):
        measure.cutoff_from_step(t, vin, vout[:-3])


@pytest.mark.parametrize("fc", [100e3, 200e3])
def test_ac_cutoff(fc):
    f = np.logspace(3, 7, 401)
    assert measure.cutoff_from_ac(f, 4 * butterworth_mag(f, fc)) == pytest.approx(fc, rel=0.002)


def test_ac_cutoff_highpass_has_no_crossing():
    f = np.logspace(3, 7, 401)
    with pytest.raises(measure.MeasureError, match="crossing"):
        measure.cutoff_from_ac(f, 1 / butterworth_mag(f, 1e5))


def test_ac_cutoff_reversed_frequencies():
    f = np.logspace(3, 7, 401)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_ac(f[::-1], butterworth_mag(f, 1e5)[::-1])


# 200 points a decade, as bench ac's final sweep: the cutoff's interpolation then reads an ideal
# response within 0.002 dB
BW_GRID = np.logspace(3, 7, 801)


def two_stage_mag(f, f0, q1, q2):
    """Two biquads at one f0; Butterworth for q1 = 0.5412 and q2 = 1.3066."""
    s = 1j * f / f0
    return np.abs(1 / ((1 + s / q1 + s * s) * (1 + s / q2 + s * s)))


@pytest.mark.parametrize("fc", [94e3, 100e3, 106e3])
def test_butterworth_deviation_zero_on_ideal(fc):
    deviation, _, found = measure.butterworth_deviation(BW_GRID, 4 * butterworth_mag(BW_GRID, fc))
    assert deviation == pytest.approx(0, abs=2e-3)
    assert found == pytest.approx(fc, rel=1e-3)


def test_butterworth_deviation_known_peak():
    # a bump of 0.2 dB at 50 kHz, gaussian in log frequency, on an ideal response
    bump = 0.2 * np.exp(-0.5 * (np.log10(BW_GRID / 50e3) / 0.05) ** 2)
    magnitude = butterworth_mag(BW_GRID, 100e3) * 10 ** (bump / 20)
    deviation, at, _ = measure.butterworth_deviation(BW_GRID, magnitude)
    assert deviation == pytest.approx(0.2, abs=2e-3)
    assert at == pytest.approx(50e3, rel=0.02)


def test_butterworth_deviation_dip_keeps_its_sign():
    bump = -0.15 * np.exp(-0.5 * (np.log10(BW_GRID / 60e3) / 0.05) ** 2)
    magnitude = butterworth_mag(BW_GRID, 100e3) * 10 ** (bump / 20)
    deviation, _, _ = measure.butterworth_deviation(BW_GRID, magnitude)
    assert deviation == pytest.approx(-0.15, abs=2e-3)


def test_butterworth_deviation_of_high_q_stages():
    exact = measure.butterworth_deviation(BW_GRID, two_stage_mag(BW_GRID, 1e5, 0.5412, 1.3066))[0]
    peaked = measure.butterworth_deviation(BW_GRID, two_stage_mag(BW_GRID, 1e5, 0.58, 1.39))[0]
    assert abs(exact) < 2e-3
    assert peaked > 0.3


@pytest.mark.parametrize("freq, magnitude", [
    ([1e3], [1.0]),
    ([1e3, 1e4, 1e5, 1e6], [1.0, 1.0, np.nan, 0.01]),
    ([1e3, 1e5, 1e4, 1e6], [1.0, 0.5, 0.9, 0.01]),
    ([1e3, 1e4, 1e5], [1.0, 1.0]),
])
def test_butterworth_deviation_garbled(freq, magnitude):
    with pytest.raises(measure.MeasureError):
        measure.butterworth_deviation(freq, magnitude)


def test_butterworth_deviation_no_cutoff():
    with pytest.raises(measure.MeasureError, match="crossing"):
        measure.butterworth_deviation(BW_GRID, 1 / butterworth_mag(BW_GRID, 1e5))


def tone(t, parts):
    return sum(a * np.sin(2 * np.pi * f * t + phase) for f, a, phase in parts)


def test_thd_known():
    f0 = 20e3
    t = np.linspace(0, 300e-6, 60001)
    v = tone(t, [(f0, 0.3, 0.2), (2 * f0, 0.3e-3, 1.0), (3 * f0, 0.3 * 10 ** (-70 / 20), 0.5)])
    expected = 10 * np.log10(1e-6 + 1e-7)
    assert measure.thd_db(t, v, f0) == pytest.approx(expected, abs=0.05)


def test_thd_factor_of_two_in_harmonic():
    f0 = 20e3
    t = np.linspace(0, 300e-6, 60001)
    one = measure.thd_db(t, tone(t, [(f0, 0.3, 0), (3 * f0, 0.3e-3, 0)]), f0)
    two = measure.thd_db(t, tone(t, [(f0, 0.3, 0), (3 * f0, 0.6e-3, 0)]), f0)
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_harmonics_each_in_place():
    f0 = 20e3
    t = np.linspace(0, 300e-6, 60001)
    v = tone(t, [(f0, 0.3, 0.2), (2 * f0, 0.3e-4, 1.0), (3 * f0, 0.6e-3, 0.5), (5 * f0, 0.3e-5, 2.0)])
    ratios = measure.harmonic_ratios(t, v, f0)
    assert sorted(ratios) == list(range(2, 10))
    assert ratios[2] == pytest.approx(1e-4, rel=0.01)
    assert ratios[3] == pytest.approx(2e-3, rel=0.01)
    assert ratios[5] == pytest.approx(1e-5, rel=0.02)
    assert ratios[4] < 1e-7 and ratios[7] < 1e-7


def test_harmonics_sign_of_tone_does_not_matter():
    f0 = 20e3
    t = np.linspace(0, 300e-6, 60001)
    v = tone(t, [(f0, 0.3, 0), (3 * f0, 0.3e-3, 0)])
    assert measure.harmonic_ratios(t, -v, f0)[3] == pytest.approx(1e-3, rel=0.01)


def test_harmonics_garbled():
    t = np.linspace(0, 300e-6, 6001)
    v = np.sin(2 * np.pi * 20e3 * t)
    with pytest.raises(measure.MeasureError, match="length"):
        measure.harmonic_ratios(t, v[:-1], 20e3)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.harmonic_ratios(t, v, 20e3)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_ratios([], [], 20e3)


def test_thd_short_record():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.thd_db(t, np.sin(2 * np.pi * 20e3 * t), 20e3, cycles=4)


def test_thd_no_tone():
    t = np.linspace(0, 300e-6, 6001)
    with pytest.raises(measure.MeasureError, match="no tone"):
        measure.thd_db(t, np.zeros_like(t), 20e3)


def im3_record(tone1, tone2, product, gain):
    f1, f2, fim = 400e3, 750e3, 50e3
    t = np.linspace(0, 100e-6, 200001)
    vin = tone(t, [(f1, tone1, 0.1), (f2, tone2, 0.7)])
    vout = tone(t, [(f1, 0.01 * tone1, 0.3), (f2, 0.001 * tone2, 0.1), (fim, gain * product, 0.4)])
    return t, vin, vout


@pytest.mark.parametrize("tone1,tone2", [(0.1, 0.05), (0.05, 0.1)])
def test_im3_against_larger_tone_either_order(tone1, tone2):
    t, vin, vout = im3_record(tone1, tone2, 1e-4, 3.9)
    assert measure.im3_dbc(t, vin, vout, 400e3, 750e3, 3.9) == pytest.approx(-60.0, abs=0.05)


def test_im3_gain_divides_out():
    t, vin, vout = im3_record(0.1, 0.1, 1e-4, 3.9)
    wrong = measure.im3_dbc(t, vin, vout, 400e3, 750e3, 1.95)
    assert wrong == pytest.approx(-60.0 + 6.02, abs=0.05)


def test_im3_bad_gain():
    t, vin, vout = im3_record(0.1, 0.1, 1e-4, 3.9)
    with pytest.raises(measure.MeasureError):
        measure.im3_dbc(t, vin, vout, 400e3, 750e3, 0.0)


def test_noise_white():
    f = np.logspace(0, 6, 121)
    d = np.full_like(f, 100e-9)
    assert measure.integrated_noise(f, d) == pytest.approx(100e-9 * np.sqrt(99e3), rel=1e-6)


def test_noise_flicker():
    f = np.logspace(0, 6, 61)
    d = np.sqrt(1e-12 / f)
    assert measure.integrated_noise(f, d) == pytest.approx(np.sqrt(1e-12 * np.log(100)), rel=1e-6)


def test_noise_band_limits_matter():
    f = np.logspace(0, 6, 121)
    d = np.where(f < 2e5, 100e-9, 1e-6)
    inside = measure.integrated_noise(f, d)
    assert inside == pytest.approx(100e-9 * np.sqrt(99e3), rel=1e-3)


def test_noise_band_not_covered():
    f = np.logspace(4, 6, 21)
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.integrated_noise(f, np.ones_like(f))


def test_noise_negative_density():
    f = np.logspace(0, 6, 21)
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.integrated_noise(f, -np.ones_like(f))


# code sweep of bench ac: every code adds one unit, so 1/fc is linear in code

PARASITIC_UNITS = 16.43


def sweep_grid():
    """The bench's own grid, from its ac line: ac dec N start stop."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    from filter_bench import SWEEP

    kind, points, start, stop = SWEEP.split()
    assert kind == "dec"
    scale = {"k": 1e3, "meg": 1e6}
    start = float(start.rstrip("kmeg")) * scale[start.lstrip("0123456789.")]
    stop = float(stop.rstrip("kmeg")) * scale[stop.lstrip("0123456789.")]
    count = int(round(np.log10(stop / start) * int(points)))
    return start * 10 ** (np.arange(count + 1) / int(points))


def sweep_cutoffs(units, grid):
    """Cutoffs read back from analytic Butterworth responses on the grid, one a code."""
    return [measure.cutoff_from_ac(grid, 4 * butterworth_mag(grid, 100e3 * 29.43 / u)) for u in units]


@pytest.mark.parametrize("code_at_100k", [7, 13, 22])
def test_code_steps_own_noise_on_the_bench_grid(code_at_100k):
    units = np.arange(32) + PARASITIC_UNITS + 13 - code_at_100k
    fc = sweep_cutoffs(units, sweep_grid())
    _, error = measure.worst_code_step(fc)
    assert abs(error) < 0.01


def test_code_steps_coarse_grid_is_too_noisy():
    units = np.arange(32) + PARASITIC_UNITS
    grid = 1e3 * 10 ** (np.arange(161) / 40)
    _, error = measure.worst_code_step(sweep_cutoffs(units, grid))
    assert abs(error) > 0.02


def test_code_steps_exact_on_ideal_cutoffs():
    fc = 1 / (np.arange(32) + PARASITIC_UNITS)
    assert np.max(np.abs(measure.code_step_errors(fc))) < 1e-12


@pytest.mark.parametrize("short", [0.25, 0.5])
def test_code_steps_branch_short_at_odd_codes(short):
    codes = np.arange(32)
    units = codes + PARASITIC_UNITS - short * (codes % 2)
    errors = measure.code_step_errors(1 / units)
    # the fitted unit itself moves by the odd codes' trend, under 1 % of short here
    assert errors[0] == pytest.approx(-short, rel=0.02)
    assert errors[1] == pytest.approx(short, rel=0.02)
    _, worst = measure.worst_code_step(1 / units)
    assert abs(worst) == pytest.approx(short, rel=0.02)


@pytest.mark.parametrize("first,second", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_code_step_either_order(first, second):
    units = np.arange(32) + PARASITIC_UNITS
    units[4:] += first
    units[21:] += second
    step, error = measure.worst_code_step(1 / units)
    expected = (3, first) if abs(first) > abs(second) else (20, second)
    assert step == expected[0]
    assert error == pytest.approx(expected[1], abs=0.02)


def test_code_steps_cutoff_rising_with_code():
    units = np.arange(32) + PARASITIC_UNITS
    with pytest.raises(measure.MeasureError, match="fall"):
        measure.code_step_errors(units)


@pytest.mark.parametrize("bad", [[1e5, 9e4], [1e5, np.nan, 8e4], [1e5, -9e4, 8e4], []])
def test_code_steps_garbled(bad):
    with pytest.raises(measure.MeasureError):
        measure.code_step_errors(bad)


# stopband of bench ac's code sweep: far above the cutoff |H|^(-1/4) is linear in code

def stopband_gains(code_at_100k, freq=1e6, short=None):
    """Gains against the passband at freq of analytic Butterworth responses, one a code, whose
    cutoff is 100 kHz at code_at_100k. With short = (k, units), capacitor k of the four that
    set the stopband (c1 and c2 of two biquads) is that many units short at odd codes."""
    codes = np.arange(32)
    units = codes + PARASITIC_UNITS
    fc = 100e3 * (PARASITIC_UNITS + code_at_100k) / units
    gains = butterworth_mag(freq, fc)
    if short is not None:
        capacitor, missing = short
        each = [units.copy() for _ in range(4)]
        each[capacitor] = units - missing * (codes % 2)
        # the asymptote goes as 1 / (c1 c2 c1' c2'); the short scales it by the ratio of products
        gains = gains * units ** 4 / np.prod(each, axis=0)
    return gains


@pytest.mark.parametrize("code_at_100k", [7, 13, 22])
def test_stopband_steps_small_on_butterworth(code_at_100k):
    _, error = measure.worst_step(measure.stopband_step_errors(stopband_gains(code_at_100k)))
    assert abs(error) < 0.001


def test_stopband_steps_exact_on_the_asymptote():
    units = np.arange(32) + PARASITIC_UNITS
    assert np.max(np.abs(measure.stopband_step_errors(units ** -4.0))) < 1e-12


@pytest.mark.parametrize("capacitor", [0, 3])
def test_stopband_steps_one_capacitor_short(capacitor):
    errors = measure.stopband_step_errors(stopband_gains(13, short=(capacitor, 1.0)))
    # one capacitor of four a unit short moves the fourth root of their product by a quarter unit
    _, worst = measure.worst_step(errors)
    assert abs(worst) == pytest.approx(0.25, rel=0.05)


def test_stopband_steps_refuse_a_code_near_the_cutoff():
    with pytest.raises(measure.MeasureError, match="not in the stopband"):
        measure.stopband_step_errors(stopband_gains(22, freq=200e3))


def test_stopband_steps_gain_rising_with_code():
    units = np.arange(32) + PARASITIC_UNITS
    with pytest.raises(measure.MeasureError, match="fall"):
        measure.stopband_step_errors(units ** 4.0 * 1e-12)


@pytest.mark.parametrize("bad", [[1e-4, 9e-5], [1e-4, np.nan, 8e-5], [1e-4, -9e-5, 8e-5], [1e-4, 0, 8e-5], []])
def test_stopband_steps_garbled(bad):
    with pytest.raises(measure.MeasureError):
        measure.stopband_step_errors(bad)


def test_split_sweeps():
    grid = np.logspace(3, 6, 31)
    freq, responses = measure.split_sweeps(np.tile(grid, 3), np.concatenate([grid * k for k in (1, 2, 3)]))
    assert np.array_equal(freq, grid)
    assert responses.shape == (3, 31)
    assert np.array_equal(responses[2], 3 * grid)


def test_split_sweeps_ragged():
    grid = np.logspace(3, 6, 31)
    freq = np.concatenate([grid, grid[:-1], grid])
    with pytest.raises(measure.MeasureError, match="length"):
        measure.split_sweeps(freq, np.ones_like(freq))
    freq = np.concatenate([grid, grid * 1.01])
    with pytest.raises(measure.MeasureError, match="grid"):
        measure.split_sweeps(freq, np.ones_like(freq))


# replica decision from the calibration's five trials

def trial_levels(codes, decision, units=15.5, threshold=0.15):
    return threshold * (units + decision) / (units + np.asarray(codes, dtype=float)) - threshold


@pytest.mark.parametrize("decision", [13.85, 7.2, 22.6])
def test_decision_code_known(decision):
    codes = [16, 8, 12, 14, 13]
    assert measure.decision_code(codes, trial_levels(codes, decision)) == pytest.approx(decision, abs=1e-9)


def test_decision_code_order_does_not_matter():
    codes = np.array([16, 8, 12, 14, 13])
    levels = trial_levels(codes, 13.85)
    assert measure.decision_code(codes[::-1], levels[::-1]) == pytest.approx(13.85, abs=1e-9)


def test_decision_code_units_matter():
    codes = [16, 8, 12, 14, 13]
    levels = trial_levels(codes, 13.85, units=31.0)
    assert measure.decision_code(codes, levels, units=31.0) == pytest.approx(13.85, abs=1e-9)
    assert abs(measure.decision_code(codes, levels) - 13.85) > 0.02


def test_decision_code_inverted_levels():
    codes = [16, 8, 12, 14, 13]
    with pytest.raises(measure.MeasureError, match="fall"):
        measure.decision_code(codes, -trial_levels(codes, 13.85))


@pytest.mark.parametrize("codes,levels", [([16, 16, 16], [0.1, 0.0, -0.1]), ([16, 8], [0.1, -0.1]),
                                          ([16, 8, 12], [0.1, np.nan, 0.0])])
def test_decision_code_garbled(codes, levels):
    with pytest.raises(measure.MeasureError):
        measure.decision_code(codes, levels)


def test_crossings_both_edges():
    t = np.linspace(0.5, 3.5, 301)
    v = ((t % 2) < 1).astype(float)
    rising = measure.crossings(t, v, 0.5)
    falling = measure.crossings(t, v, 0.5, rising=False)
    assert len(rising) == 1 and rising[0] == pytest.approx(2.0, abs=0.01)
    assert len(falling) == 2 and falling[0] == pytest.approx(1.0, abs=0.01)


ANALYSES = """\
Circuit: filter at held codes, 85 c

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 801
Reset re-loads circuit filter at held codes, 85 c
Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
"""


def test_analysis_temperatures_in_order():
    assert measure.analysis_temperatures(ANALYSES) == [85.0, -20.0]


@pytest.mark.parametrize("log", [
    "Circuit: filter\nNo. of Data Rows : 801\n",
    "",
    "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nDoing analysis at TEMP = hot and TNOM = 27\n",
    "Doing analysis at TEMP = nan and TNOM = 27.000000\n",
    "Doing analysis at TEMP 85\n",
])
def test_analysis_temperatures_garbled_or_missing(log):
    with pytest.raises(measure.MeasureError):
        measure.analysis_temperatures(log)


def test_held_drift_known():
    # 100 kHz at 27 C, 2 % higher at -20 C and 3 % lower at 85 C
    slopes = measure.held_drift([-20, 27, 85], [102e3, 100e3, 97e3])
    assert slopes == pytest.approx([2 / -47, -3 / 58], rel=1e-12)


def test_held_drift_order_and_reference():
    slopes = measure.held_drift([85, -20, 27], [97e3, 102e3, 100e3])
    assert slopes == pytest.approx([-3 / 58, 2 / -47], rel=1e-12)
    # taken against the cutoff at the reference, not at either end
    assert measure.held_drift([27, 85], [100e3, 97e3])[0] == pytest.approx(-3 / 58, rel=1e-12)
    assert measure.held_drift([27, 85], [97e3, 100e3])[0] == pytest.approx(3 / 97 * 100 / 58, rel=1e-12)


@pytest.mark.parametrize("temps, cutoffs", [
    ([-20, 85], [102e3, 97e3]),
    ([-20, 27, 27], [102e3, 100e3, 100e3]),
    ([-20, 27, 85], [102e3, 100e3]),
    ([-20, 27, 85], [102e3, np.nan, 97e3]),
    ([-20, 27, 85], [102e3, 0.0, 97e3]),
    ([27], [100e3]),
])
def test_held_drift_garbled_or_missing(temps, cutoffs):
    with pytest.raises(measure.MeasureError):
        measure.held_drift(temps, cutoffs)


# integrated noise as ngspice prints it: each device's total, then its generators under suffixes
NOISE_PRINT = """\
inoise_total = 5.0e-05
onoise_total = 1.3e-05
onoise_total.m.xf.x1.xop.xcore.x5.msky130_fd_pr__nfet_01v8 = 3.0e-06
onoise_total.m.xf.x1.xop.xcore.x5.msky130_fd_pr__nfet_01v8.1overf = 1.8e-06
onoise_total.m.xf.x1.xop.xcore.x5.msky130_fd_pr__nfet_01v8.id = 2.4e-06
onoise_total.m.xf.x2.xop.xcore.x5.msky130_fd_pr__nfet_01v8 = 4.0e-06
onoise_total.m.xf.x2.xop.xcore.x5.msky130_fd_pr__nfet_01v8.id = 4.0e-06
onoise_total_r.xf.x1.xnet.xr1p1.xa.rbody = 1.2e-05
onoise_total_r.xf.x1.xnet.xr1p1.xa.rbody_1overf = 0.0e+00
onoise_total_r.xf.x1.xnet.xr1p1.xa.rbody_thermal = 1.2e-05
onoise_total_rinp = 0.0e+00
onoise_total_rinp_thermal = 0.0e+00
"""
NOISE_GROUPS = [("op1", None, "xf.x1.xop."), ("op2", None, "xf.x2.xop."), ("res1", "r", "xf.x1.xnet.")]


def test_noise_devices_keeps_totals_only():
    total, devices = measure.noise_devices(NOISE_PRINT)
    assert total == 1.3e-05
    assert devices == {
        ("m", "xf.x1.xop.xcore.x5.msky130_fd_pr__nfet_01v8"): 3.0e-06,
        ("m", "xf.x2.xop.xcore.x5.msky130_fd_pr__nfet_01v8"): 4.0e-06,
        ("r", "xf.x1.xnet.xr1p1.xa.rbody"): 1.2e-05,
        ("r", "rinp"): 0.0,
    }


def test_noise_shares_known():
    # 3, 4 and 12 uV add up to 13 uV in power: 9, 16 and 144 parts of 169
    shares = measure.noise_shares(*measure.noise_devices(NOISE_PRINT), NOISE_GROUPS)
    assert shares == pytest.approx({"op1": 9 / 169, "op2": 16 / 169, "res1": 144 / 169, "rest": 0.0}, abs=1e-12)


def test_noise_shares_first_group_and_kind():
    total, devices = measure.noise_devices(NOISE_PRINT)
    # a group of resistors alone leaves biquad1's op-amp device to the rest; the first match wins
    shares = measure.noise_shares(total, devices, [("res1", "r", "xf.x1."), ("all", None, "xf.")])
    assert shares == pytest.approx({"res1": 144 / 169, "all": 25 / 169, "rest": 0.0}, abs=1e-12)


@pytest.mark.parametrize("text", [
    NOISE_PRINT.replace("onoise_total = 1.3e-05", "onoise_total = 1.4e-05"),
    "".join(line + "\n" for line in NOISE_PRINT.splitlines() if "xr1p1" not in line),
])
def test_noise_shares_not_adding_up(text):
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(*measure.noise_devices(text), NOISE_GROUPS)


@pytest.mark.parametrize("text", [
    "",
    NOISE_PRINT.replace("onoise_total = 1.3e-05\n", ""),
    NOISE_PRINT.replace("= 4.0e-06\n", "= four\n", 1),
    NOISE_PRINT.replace("= 3.0e-06", "3.0e-06"),
    NOISE_PRINT.replace("= 3.0e-06", "= -3.0e-06"),
    "onoise_total = 1.3e-05\n",
])
def test_noise_devices_garbled_or_missing(text):
    with pytest.raises(measure.MeasureError):
        measure.noise_devices(text)


def test_noise_shares_labels():
    total, devices = measure.noise_devices(NOISE_PRINT)
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(total, devices, [("rest", None, "xf.")])
