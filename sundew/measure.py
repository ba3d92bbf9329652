"""Measurements on simulated waveforms, spectra and logs: cutoff, passband shape, THD, IM3, noise and drift."""

import re

import numpy as np


class MeasureError(ValueError):
    pass


def _series(name, *arrays):
    out = []
    for array in arrays:
        a = np.asarray(array, dtype=float)
        if a.ndim != 1 or a.size < 2:
            raise MeasureError(f"{name}: need one-dimensional data of at least two points")
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: data holds nan or inf")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise MeasureError(f"{name}: arrays differ in length")
    return out


def _uniform(t, values, dt):
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    grid = np.arange(t[0], t[-1], dt)
    return grid, [np.interp(grid, t, v) for v in values]


def cutoff_from_step(t, vin, vout, dt=5e-9, pad=1 << 20):
    """-3 dB frequency in Hz of H = FFT(d vout)/FFT(d vin), taken against the low-frequency gain.

    The record must start before the input step and end with the output settled.
    """
    t, vin, vout = _series("step response", t, vin, vout)
    grid, (vin, vout) = _uniform(t, (vin, vout), dt)
    step_in = vin[-1] - vin[0]
    step_out = vout[-1] - vout[0]
    if abs(step_in) < 1e-6:
        raise MeasureError("input holds no step")
    tail = vout[int(0.9 * vout.size):]
    if np.ptp(tail) > 0.01 * abs(step_out):
        raise MeasureError("output has not settled by the end of the record")
    d_in = np.diff(vin)
    d_out = np.diff(vout)
    n = max(pad, 1 << int(np.ceil(np.log2(d_in.size))))
    spectrum_in = np.fft.rfft(d_in, n)
    spectrum_out = np.fft.rfft(d_out, n)
    freq = np.fft.rfftfreq(n, dt)
    gain0 = step_out / step_in
    if abs(gain0) < 1e-3:
        raise MeasureError("no gain at low frequency")
    # only where the input edge carries energy
    usable = np.abs(spectrum_in) > 1e-3 * np.abs(spectrum_in).max()
    usable[0] = False
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(spectrum_out / spectrum_in) / abs(gain0)
    freq, ratio = freq[usable], ratio[usable]
    fc = _first_crossing(freq, ratio, 10 ** (-3.0103 / 20), "step response")
    if np.interp(2 * fc, freq, ratio) > 0.5:
        raise MeasureError("step response: not a lowpass beyond the crossing")
    return fc


def cutoff_from_ac(freq, magnitude):
    """-3 dB frequency in Hz of a magnitude response, taken against its first point."""
    freq, magnitude = _series("ac response", freq, magnitude)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    ratio = np.abs(magnitude) / abs(magnitude[0])
    return _first_crossing(freq, ratio, 10 ** (-3.0103 / 20), "ac response")


def butterworth_deviation(freq, magnitude, order=4):
    """Largest passband deviation in dB of a magnitude response from the ideal Butterworth lowpass
    1 / sqrt(1 + (f/fc)^(2 order)) at the response's own -3 dB cutoff fc, taken against its first
    point, over the points from the first up to fc.

    Returns (deviation, frequency, fc): the deviation of largest size with its sign (positive where
    the response stands above the ideal), the frequency of that point and the cutoff, in Hz.
    """
    freq, magnitude = _series("ac response", freq, magnitude)
    if order < 1:
        raise MeasureError("butterworth deviation: order must be at least one")
    fc = cutoff_from_ac(freq, magnitude)
    passband = freq <= fc
    ratio_db = 20 * np.log10(np.abs(magnitude[passband]) / abs(magnitude[0]))
    ideal_db = -10 * np.log10(1 + (freq[passband] / fc) ** (2 * order))
    deviation = ratio_db - ideal_db
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(freq[passband][index]), fc


def _first_crossing(freq, ratio, level, name):
    below = np.nonzero(~(ratio >= level))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"{name}: no -3 dB crossing")
    i = below[0]
    if not np.isfinite(ratio[i]):
        raise MeasureError(f"{name}: no usable spectrum at the crossing")
    # interpolate in dB against log frequency
    y0, y1 = 20 * np.log10(ratio[i - 1]), 20 * np.log10(ratio[i])
    x0, x1 = np.log10(freq[i - 1]), np.log10(freq[i])
    target = 20 * np.log10(level)
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def _tone_amplitudes(t, v, period, cycles, points_per_cycle=256):
    """Record resampled over exactly `cycles` periods at the end, and its one-sided amplitude spectrum."""
    t, v = _series("tone record", t, v)
    span = cycles * period
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError("record shorter than the analysis window")
    n = cycles * points_per_cycle
    grid = t[-1] - span + np.arange(n) * span / n
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    samples = np.interp(grid, t, v)
    spectrum = np.fft.rfft(samples) / n * 2
    return np.abs(spectrum)


def harmonic_ratios(t, v, f0, cycles=4, harmonics=9):
    """Amplitudes of harmonics 2 to `harmonics` against the fundamental, over the last `cycles` periods."""
    if f0 <= 0 or cycles < 1:
        raise MeasureError("bad tone frequency or cycle count")
    amplitude = _tone_amplitudes(t, v, 1.0 / f0, cycles)
    fundamental = amplitude[cycles]
    if fundamental <= 0:
        raise MeasureError("no tone at the fundamental")
    bins = [k * cycles for k in range(2, harmonics + 1) if k * cycles < amplitude.size]
    if len(bins) < harmonics - 1:
        raise MeasureError("too few samples for the harmonics asked")
    return {k: float(amplitude[k * cycles] / fundamental) for k in range(2, harmonics + 1)}


def thd_db(t, v, f0, cycles=4, harmonics=9):
    """Total harmonic distortion in dB of a tone at f0 over the last `cycles` periods of the record."""
    ratios = harmonic_ratios(t, v, f0, cycles, harmonics)
    power = sum(r ** 2 for r in ratios.values())
    return float(10 * np.log10(power)) if power > 0 else float("-inf")


def tone_amplitude(t, v, frequency, base):
    """Amplitude of the component at `frequency` over whole periods of `base`, a divisor of it."""
    ratio = frequency / base
    if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 1:
        raise MeasureError("frequency must be a whole multiple of the base")
    cycles = 1
    amplitude = _tone_amplitudes(t, v, 1.0 / base, cycles, points_per_cycle=max(256, 8 * int(round(ratio))))
    return float(amplitude[int(round(ratio)) * cycles])


def im3_dbc(t, vin, vout, f1, f2, gain_at_im3, base=None):
    """Third-order intermodulation at 2 f1 - f2, referred to the input, in dB against the larger input tone.

    gain_at_im3 is the filter's gain magnitude at 2 f1 - f2; base is a common divisor of the three
    frequencies (one analysis period).
    """
    fim = abs(2 * f1 - f2)
    if fim <= 0 or gain_at_im3 <= 0:
        raise MeasureError("bad tone plan or gain")
    if base is None:
        base = float(np.gcd.reduce([int(round(f)) for f in (f1, f2, fim)]))
    tone1 = tone_amplitude(t, vin, f1, base)
    tone2 = tone_amplitude(t, vin, f2, base)
    larger = max(tone1, tone2)
    if larger <= 0:
        raise MeasureError("no input tones")
    product = tone_amplitude(t, vout, fim, base) / gain_at_im3
    if product <= 0:
        return float("-inf")
    return float(20 * np.log10(product / larger))


def integrated_noise(freq, density, f_low=1e3, f_high=100e3):
    """RMS value of a noise density (per root hertz) integrated from f_low to f_high."""
    freq, density = _series("noise density", freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError("noise data does not cover the band")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (freq > f_low) & (freq < f_high)
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    log_power = np.interp(np.log(f), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2))
    # each interval is taken as a power law, which is exact for white and 1/f noise
    total = 0.0
    for fa, fb, la, lb in zip(f[:-1], f[1:], log_power[:-1], log_power[1:]):
        slope = (lb - la) / np.log(fb / fa)
        pa = np.exp(la)
        if abs(slope + 1) < 1e-9:
            total += pa * fa * np.log(fb / fa)
        else:
            total += pa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return float(np.sqrt(total))


NOISE_TOTAL = "onoise_total"


def _noise_instance(name):
    """(letter, path) of the instance that an integrated output noise vector names."""
    rest = name[len(NOISE_TOTAL) + 1:]
    match = re.fullmatch(r"([a-z])\.(.+)", rest)
    return (match.group(1), match.group(2)) if match else (rest[:1], rest)


def noise_devices(text):
    """Integrated output noise (V rms) of the whole and of each device, from `print all` on the
    integrated plot of an ngspice noise analysis run with a summary.

    ngspice prints each device's total and then each of its generators under the device's name
    with a suffix (.1overf, .id, _thermal and so on); only the totals are kept, keyed by the
    instance's letter and path.
    """
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(NOISE_TOTAL):
            continue
        match = re.fullmatch(r"(onoise_total\S*)\s*=\s*(\S+)", line)
        if not match:
            raise MeasureError(f"unreadable noise line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable noise value: {line!r}") from None
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"bad noise value: {line!r}")
        values[match.group(1)] = value
    total = values.pop(NOISE_TOTAL, None)
    if total is None or total <= 0:
        raise MeasureError("the noise output holds no positive onoise_total")
    devices = {}
    for name, value in values.items():
        owner = re.fullmatch(r"(.+)[._][^._]+", name)
        if owner and owner.group(1) in values:
            continue
        devices[_noise_instance(name)] = value
    if not devices:
        raise MeasureError("the noise output holds no device")
    return total, devices


def noise_shares(total, devices, groups, tolerance=1e-3):
    """Share of the output noise power of each group of devices, and of the rest.

    groups lists (label, kinds, prefix): a device falls in the first group whose prefix begins
    its path and whose kinds hold its letter (None for any kind). The devices' powers must add up
    to the total's, as the powers of uncorrelated generators do.
    """
    labels = [label for label, _, _ in groups]
    if "rest" in labels or len(set(labels)) != len(labels):
        raise MeasureError("group labels must be unique and other than 'rest'")
    power = total ** 2
    summed = sum(value ** 2 for value in devices.values()) / power
    if abs(summed - 1) > tolerance:
        raise MeasureError(f"the devices' noise powers add up to {summed:.4f} of the total")
    shares = dict.fromkeys(labels + ["rest"], 0.0)
    for (kind, path), value in devices.items():
        label = next((label for label, kinds, prefix in groups
                      if path.startswith(prefix) and (kinds is None or kind in kinds)), "rest")
        shares[label] += value ** 2 / power
    return shares


def unit_step_errors(values, name="code sweep", trend="the figure does not rise with code"):
    """Each step between adjacent codes of a figure that rises linearly with code, against one
    unit of the word, less one, in LSB.

    values[k] is the figure at code k. The unit is the least-squares slope of the figure over all
    codes, which leaves the fixed part and the parasitics in the intercept. `trend` is the error's
    text when the slope is not positive.
    """
    (values,) = _series(name, values)
    if values.size < 3:
        raise MeasureError(f"{name}: need at least three codes")
    codes = np.arange(values.size)
    slope = np.polyfit(codes, values, 1)[0]
    if slope <= 0:
        raise MeasureError(f"{name}: {trend}")
    return np.diff(values) / slope - 1


def code_step_errors(cutoffs):
    """Each step of 1/fc between adjacent codes against one unit of the word, less one, in LSB.

    cutoffs[k] is the cutoff in Hz at code k. Every code adds one unit to every filter capacitor, so
    1/fc rises by the same amount a code.
    """
    (fc,) = _series("code sweep", cutoffs)
    if np.any(fc <= 0):
        raise MeasureError("code sweep: cutoffs must be positive")
    return unit_step_errors(1 / fc, "code sweep", "the cutoff does not fall with code")


def stopband_step_errors(gains, order=4, least_db=40.0):
    """Each step of |H|^(-1/order) between adjacent codes against one unit of the word, less one, in
    LSB, at one frequency far above the cutoff.

    gains[k] is the magnitude at code k against the passband's. There every biquad falls as
    w0^2 / w^2 with w0^2 = 1 / (R2 R3 C1 C2), so |H| goes as 1 / (units + code)^order with every
    capacitor in it, and |H|^(-1/order) rises by the same amount a code. A code whose gain is not
    at least least_db under the passband's is not yet in the stopband, and the figure refuses it.
    """
    (gain,) = _series("stopband sweep", gains)
    if np.any(gain <= 0):
        raise MeasureError("stopband sweep: gains must be positive")
    shallow = np.nonzero(gain > 10 ** (-least_db / 20))[0]
    if shallow.size:
        raise MeasureError(f"stopband sweep: code {shallow[0]} is {-20 * np.log10(gain[shallow[0]]):.1f} dB "
                           f"down, less than {least_db:g} dB, so not in the stopband")
    return unit_step_errors(gain ** (-1.0 / order), "stopband sweep", "the gain does not fall with code")


def worst_step(errors):
    """Lower code of the step furthest from one unit, and that step's error in LSB."""
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def worst_code_step(cutoffs):
    """worst_step of the code steps of 1/fc, from the cutoff at every code."""
    return worst_step(code_step_errors(cutoffs))


def split_sweeps(freq, magnitude):
    """Responses written one after another on one frequency grid, split into an array a response."""
    freq, magnitude = _series("response sweep", freq, magnitude)
    starts = np.concatenate(([0], np.nonzero(np.diff(freq) <= 0)[0] + 1))
    length = freq.size // starts.size
    if freq.size != starts.size * length or np.any(starts != np.arange(starts.size) * length):
        raise MeasureError("response sweep: the responses differ in length")
    freq = freq.reshape(starts.size, length)
    if np.any(freq != freq[0]):
        raise MeasureError("response sweep: the responses differ in frequency grid")
    return freq[0], magnitude.reshape(starts.size, length)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return [float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in index]


def decision_code(codes, levels, units=15.5):
    """Code at which the replica's ramp meets its threshold at the strobe, from the trials' levels.

    The ramp integrates on units + code capacitor units, so its level at the strobe is
    a + b / (units + code); the least-squares fit over the trials is solved for level 0.
    """
    codes, levels = _series("replica trials", codes, levels)
    if np.unique(codes).size < 3:
        raise MeasureError("replica trials: need at least three distinct codes")
    if np.any(codes <= -units):
        raise MeasureError("replica trials: a code below the replica's fixed part")
    x = 1 / (units + codes)
    b, a = np.polyfit(x, levels, 1)
    if b <= 0:
        raise MeasureError("replica trials: the level at the strobe does not fall with code")
    if a >= 0:
        raise MeasureError("replica trials: the level never reaches the threshold")
    return float(b / -a - units)


def analysis_temperatures(log):
    """Temperature in C of every analysis in an ngspice log, from its "Doing analysis at TEMP" lines."""
    lines = re.findall(r"^Doing analysis at TEMP\b.*$", log, re.M)
    if not lines:
        raise MeasureError("the log holds no analysis temperature")
    temps = []
    for line in lines:
        found = re.fullmatch(r"Doing analysis at TEMP = (\S+) and TNOM = \S+\s*", line)
        try:
            temp = float(found.group(1)) if found else float("nan")
        except ValueError:
            temp = float("nan")
        if not np.isfinite(temp):
            raise MeasureError(f"unread analysis temperature: {line.strip()!r}")
        temps.append(temp)
    return temps


def held_drift(temperatures, cutoffs, reference=27.0):
    """Slope of a held code's cutoff from the reference temperature to each other temperature, in %
    of the cutoff at the reference per kelvin, in the order given with the reference left out."""
    temps, fc = _series("held cutoffs", temperatures, cutoffs)
    if np.any(fc <= 0):
        raise MeasureError("held cutoffs: cutoffs must be positive")
    at = np.nonzero(temps == reference)[0]
    if at.size != 1:
        raise MeasureError(f"held cutoffs: need {reference:g} C exactly once")
    others = np.arange(temps.size) != at[0]
    return (fc[others] / fc[at[0]] - 1) * 100 / (temps[others] - reference)


def step_settling(t, v, t_reference, v_reference, step, shift, window, band, hold):
    """Largest deviation of a record after a step from a reference record, and the time it takes to
    settle within band of it.

    After `step`, up to `step + window`, v(t) is compared with v_reference(t - shift), the steady
    response that v should reach, taken `shift` earlier (a whole number of the signal's periods).
    Returns (deviation, settling): the largest |v - v_reference| in the window, and the time from
    the step to the last crossing into the band. A record that is not inside the band for at
    least `hold` at the end of the window has not settled, and is refused.
    """
    t, v = _series("stepped record", t, v)
    t_reference, v_reference = _series("reference record", t_reference, v_reference)
    if np.any(np.diff(t) <= 0) or np.any(np.diff(t_reference) <= 0):
        raise MeasureError("time must rise strictly")
    if not (band > 0 and window > 0 and 0 < hold < window and shift >= 0):
        raise MeasureError("bad band, window, hold or shift")
    end = step + window
    if t[0] > step or t[-1] < end * (1 - 1e-12):
        raise MeasureError("stepped record does not cover the window after the step")
    if t_reference[0] > step - shift or t_reference[-1] < (end - shift) * (1 - 1e-12):
        raise MeasureError("reference record does not cover the window")
    inside = (t > step) & (t < end)
    if not inside.any():
        raise MeasureError("stepped record holds no point inside the window")
    times = np.concatenate((t[inside], [end]))
    error = np.interp(times, t, v) - np.interp(times - shift, t_reference, v_reference)
    deviation = float(np.abs(error).max())
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return deviation, 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(f"the record is {abs(error[-1]) * 1e3:.2f} mV from its reference at the window's end")
    # the crossing into the band, between the last point outside it and the next
    a, b = abs(error[last]), abs(error[last + 1])
    crossing = times[last] + (a - band) / (a - b) * (times[last + 1] - times[last])
    if end - crossing < hold:
        raise MeasureError(f"the record leaves the band {(crossing - step) * 1e6:.2f} us after the step, "
                           f"less than {hold * 1e6:.1f} us before the window's end")
    return deviation, float(crossing - step)


def tone_residual(t, v, frequency):
    """Largest difference between a record and the constant and sine at `frequency` nearest it.

    A filter's response to a tone that has settled is that sine; what the fit leaves shows a
    transient still decaying.
    """
    t, v = _series("tone record", t, v)
    if frequency <= 0:
        raise MeasureError("bad tone frequency")
    if t[-1] - t[0] < 0.25 / frequency:
        raise MeasureError("tone record shorter than a quarter period")
    w = 2 * np.pi * frequency * (t - t[0])
    basis = np.column_stack([np.ones_like(t), np.sin(w), np.cos(w)])
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(np.abs(v - basis @ coefficients).max())
