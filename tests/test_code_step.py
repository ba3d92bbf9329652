import numpy as np
import pytest

from sundew import measure

# 20 kHz at 0.3 V peak, a step at 90 us, the reference a period earlier
TONE_HZ = 20e3
PERIOD = 1 / TONE_HZ
STEP_AT = 90e-6
BAND = 3e-3
HOLD = PERIOD / 2
WINDOW = 45e-6


def tone(t, amplitude=0.3, phase_deg=0.0):
    return amplitude * np.sin(2 * np.pi * TONE_HZ * t + np.radians(phase_deg))


def stepped_tone(t):
    """The tone moved as by one code: 1.84 % larger and 1.05 degrees later from the step on."""
    return np.where(t < STEP_AT, tone(t), tone(t, 0.3 * 1.0184, -1.05))


def settling(t, v, t_reference, v_reference, shift=PERIOD):
    return measure.step_settling(t, v, t_reference, v_reference, STEP_AT, shift, WINDOW, BAND, HOLD)


def test_against_the_new_code_reads_nothing():
    t = np.linspace(0, 140e-6, 14001)
    reference = tone(t, 0.3 * 1.0184, -1.05)
    deviation, settle = settling(t, stepped_tone(t), t, reference)
    assert deviation < 1e-9
    assert settle == 0.0


def test_against_the_old_code_never_settles():
    t = np.linspace(0, 140e-6, 14001)
    with pytest.raises(measure.MeasureError):
        settling(t, stepped_tone(t), t, tone(t))


def test_reference_period_earlier():
    t = np.linspace(0, 140e-6, 14001)
    # a reference that steps itself at the step still holds the new tone a period before it
    reference = np.where(t < STEP_AT, tone(t, 0.3 * 1.0184, -1.05), tone(t))
    deviation, settle = settling(t, stepped_tone(t), t, reference)
    assert deviation < 1e-9 and settle == 0.0
    with pytest.raises(measure.MeasureError):
        settling(t, stepped_tone(t), t, reference, shift=PERIOD / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_glitch(sign):
    t = np.linspace(0, 140e-6, 140001)
    tau, size = 4e-6, 0.03
    glitch = np.where(t >= STEP_AT, sign * size * np.exp(-(t - STEP_AT) / tau), 0)
    deviation, settle = settling(t, tone(t) + glitch, t, tone(t))
    assert deviation == pytest.approx(size, rel=1e-3)
    assert settle == pytest.approx(tau * np.log(size / BAND), rel=1e-3)


@pytest.mark.parametrize("first,second", [(0.02, 0.01), (0.01, 0.02)])
def test_largest_of_two_glitches_either_order(first, second):
    t = np.linspace(0, 140e-6, 140001)
    tau, late = 2e-6, STEP_AT + 10e-6
    glitch = (np.where(t >= STEP_AT, first * np.exp(-(t - STEP_AT) / tau), 0)
              + np.where(t >= late, second * np.exp(-(t - late) / tau), 0))
    deviation, settle = settling(t, tone(t) + glitch, t, tone(t))
    assert deviation == pytest.approx(max(first, second + first * np.exp(-5)), rel=1e-3)
    assert settle == pytest.approx(10e-6 + tau * np.log(second / BAND), rel=1e-2)


def test_glitch_too_slow_to_settle():
    t = np.linspace(0, 140e-6, 14001)
    glitch = np.where(t >= STEP_AT, 0.03 * np.exp(-(t - STEP_AT) / 12e-6), 0)
    with pytest.raises(measure.MeasureError):
        settling(t, tone(t) + glitch, t, tone(t))


@pytest.mark.parametrize("end,reference_start", [(120e-6, 0.0), (140e-6, 50e-6)])
def test_record_too_short(end, reference_start):
    t = np.linspace(0, end, 10001)
    t_reference = np.linspace(reference_start, 140e-6, 10001)
    with pytest.raises(measure.MeasureError):
        settling(t, tone(t), t_reference, tone(t_reference))


@pytest.mark.parametrize("bad", ["nan", "unequal", "reversed", "empty"])
def test_garbled(bad):
    t = np.linspace(0, 140e-6, 14001)
    v = tone(t)
    if bad == "nan":
        v[9000] = np.nan
    elif bad == "unequal":
        v = v[:-1]
    elif bad == "reversed":
        t = t[::-1]
    else:
        t, v = t[:0], v[:0]
    with pytest.raises(measure.MeasureError):
        settling(t, v, np.linspace(0, 140e-6, 14001), tone(np.linspace(0, 140e-6, 14001)))


def test_tone_residual_of_a_settled_tone_and_a_ringing_one():
    t = np.linspace(40e-6, 85e-6, 4501)
    assert measure.tone_residual(t, tone(t) + 0.6, TONE_HZ) < 1e-9
    ringing = 1e-3 * np.exp(-(t - t[0]) / 4e-6) * np.cos(2 * np.pi * 100e3 * (t - t[0]))
    assert measure.tone_residual(t, tone(t) + ringing, TONE_HZ) == pytest.approx(1e-3, rel=0.2)


def test_tone_residual_short_or_garbled():
    t = np.linspace(0, 5e-6, 501)
    with pytest.raises(measure.MeasureError):
        measure.tone_residual(t, tone(t), TONE_HZ)
    t = np.linspace(0, 50e-6, 501)
    v = tone(t)
    v[3] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.tone_residual(t, v, TONE_HZ)
