import numpy as np
import pytest

from model import fit as model_fit, sim as model_sim
from model.fit import FitError


def test_line_fit():
    x = np.array([32.0, 34, 36, 40, 48, 64, 94])
    intercept, slope = model_fit.line_fit(x, 1.5e-15 + 26.6e-15 * x)
    assert intercept == pytest.approx(1.5e-15, rel=1e-6)
    assert slope == pytest.approx(26.6e-15, rel=1e-9)


def test_line_fit_falling():
    intercept, slope = model_fit.line_fit([0, 1, 2], [5.0, 3.0, 1.0])
    assert (intercept, slope) == pytest.approx((5.0, -2.0))


@pytest.mark.parametrize("x, y", [([1, 1, 1], [1, 2, 3]), ([1, 2], [1, 2, 3]), ([1, 2], [1, np.nan]), ([], [])])
def test_line_fit_refuses(x, y):
    with pytest.raises(FitError):
        model_fit.line_fit(x, y)


def one_pole(freq, a0, gbw):
    return a0 / (1 + 1j * freq * a0 / gbw)


@pytest.mark.parametrize("a0, gbw", [(1600.0, 8.4e6), (3000.0, 4.2e6)])
def test_single_pole(a0, gbw):
    found = model_fit.single_pole(10.0, one_pole(10.0, a0, gbw), 100e3, one_pole(100e3, a0, gbw))
    assert found == pytest.approx((a0, gbw), rel=1e-9)


def test_single_pole_refuses_inverted_gain():
    with pytest.raises(FitError, match="not positive"):
        model_fit.single_pole(10.0, -one_pole(10.0, 1600, 8e6), 100e3, one_pole(100e3, 1600, 8e6))


def test_single_pole_refuses_leading_phase():
    with pytest.raises(FitError, match="lag"):
        model_fit.single_pole(10.0, one_pole(10.0, 1600, 8e6), 100e3, np.conj(one_pole(100e3, 1600, 8e6)))


def test_single_pole_refuses_swapped_frequencies():
    with pytest.raises(FitError):
        model_fit.single_pole(100e3, one_pole(100e3, 1600, 8e6), 10.0, one_pole(10.0, 1600, 8e6))


def test_single_pole_refuses_zero_gain():
    with pytest.raises(FitError):
        model_fit.single_pole(10.0, 0, 100e3, one_pole(100e3, 1600, 8e6))


def ramp(tau, drive=0.72, start=-0.36):
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 0.5e-6, start, start + drive / tau * (t - 0.5e-6))
    return t, v


def test_ramp_time_constant():
    t, v = ramp(7.75e-6)
    assert model_fit.ramp_time_constant(t, v, 0.72, 1e-6, 2e-6) == pytest.approx(7.75e-6, rel=1e-9)


def test_ramp_time_constant_falling_ramp_and_drive():
    t, v = ramp(4.2e-6, drive=-0.72, start=0.36)
    assert model_fit.ramp_time_constant(t, v, -0.72, 1e-6, 2e-6) == pytest.approx(4.2e-6, rel=1e-9)


def test_ramp_time_constant_refuses_wrong_sign():
    t, v = ramp(7.75e-6)
    with pytest.raises(FitError, match="does not move"):
        model_fit.ramp_time_constant(t, v, -0.72, 1e-6, 2e-6)


def test_ramp_time_constant_refuses_window_outside():
    t, v = ramp(7.75e-6)
    with pytest.raises(FitError, match="window"):
        model_fit.ramp_time_constant(t, v, 0.72, 1e-6, 3e-6)


def test_ramp_time_constant_refuses_flat_record():
    t, _ = ramp(7.75e-6)
    with pytest.raises(FitError):
        model_fit.ramp_time_constant(t, np.zeros_like(t), 0.72, 1e-6, 2e-6)


def test_sample_sigma():
    assert model_fit.sample_sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(np.sqrt(2.5))
    draws = np.random.default_rng(1).normal(0, 1.2e-3, 20000)
    assert model_fit.sample_sigma(draws) == pytest.approx(1.2e-3, rel=0.02)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, np.inf, 2.0], []])
def test_sample_sigma_refuses(values):
    with pytest.raises(FitError):
        model_fit.sample_sigma(values)


def test_level_crossing_falling_and_rising():
    x = np.arange(6.0)
    assert model_fit.level_crossing(x, 10 - x, 6.5) == pytest.approx(3.5)
    assert model_fit.level_crossing(x, x ** 2, 10.0) == pytest.approx(3 + 1 / 7)


def test_level_crossing_first_of_two():
    assert model_fit.level_crossing([0, 1, 2, 3], [0, 2, 0, 2], 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("x, y", [([0, 1, 2], [5, 6, 7]), ([0, 0, 1], [0, 2, 4]), ([0, 1], [0, np.nan])])
def test_level_crossing_refuses(x, y):
    with pytest.raises(FitError):
        model_fit.level_crossing(x, y, 1.0)


def test_echoed_reads_echo_and_meas_lines():
    log = "rseg = 54690.2\nstrobe_3            =  -1.234e-02 at= 4.5e-06\nnoise here\nbad = nan_text\n"
    values = model_fit.echoed(log)
    assert values["rseg"] == pytest.approx(54690.2)
    assert values["strobe_3"] == pytest.approx(-1.234e-2)
    assert "bad" not in values


def test_need_names_what_is_missing():
    with pytest.raises(FitError, match="cseg"):
        model_fit.need({"rseg": 1.0}, ("rseg", "cseg"), "fit_resistor")


def test_corner_needs_signoff():
    with pytest.raises(FitError, match="SIGNOFF_DIR"):
        model_fit.Corner({})
    with pytest.raises(FitError, match="bad corner value"):
        model_fit.Corner({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                          "SIGNOFF_VDD": "high", "SIGNOFF_TEMP": "27"})


def test_code_at_target():
    cutoffs = {code: 100e3 * 29.3 / (16 + code) for code in range(32)}
    assert model_sim.code_at_target(cutoffs) == pytest.approx(13.3, abs=1e-9)
    cutoffs = {code: 100e3 * 21.5 / (16 + code) for code in range(32)}
    assert model_sim.code_at_target(cutoffs) == pytest.approx(5.5, abs=1e-9)


def test_code_at_target_out_of_range():
    with pytest.raises(FitError):
        model_sim.code_at_target({code: 200e3 - code for code in range(32)})


def test_param_block_needs_every_parameter():
    with pytest.raises(FitError, match="a0"):
        model_sim.param_block({"vdd": 1.8})
