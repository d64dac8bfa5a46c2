"""Waveform and spectrum extractors."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _arrays(x, y, least=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError("x and y must be 1-D arrays of one length")
    if x.size < least:
        raise MeasureError(f"need at least {least} points, got {x.size}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must rise strictly")
    return x, y


def f3db(freq, response):
    """First frequency where |H| falls 3 dB below its value at the lowest frequency."""
    freq, response = _arrays(freq, response)
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("zero response at the lowest frequency")
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own reference")

    # interpolate in log frequency and dB
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    target = 20 * np.log10(level)
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def group_delay(freq, response):
    """Group delay -d(phase)/d(omega) of a complex response, at each frequency."""
    freq, response = _arrays(freq, response)
    if not np.iscomplexobj(response):
        raise MeasureError("group delay needs the complex response")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq)


def group_delay_deviation(freq, response, f_max):
    """Largest |gd(f)/gd(DC) - 1| up to f_max, in percent."""
    freq, response = _arrays(freq, response)
    if freq[-1] < f_max:
        raise MeasureError("sweep stops below the band edge")
    delay = group_delay(freq, response)
    if delay[0] <= 0:
        raise MeasureError("group delay at the lowest frequency is not positive")
    band = freq <= f_max
    return float(100 * np.max(np.abs(delay[band] / delay[0] - 1)))


def pulse_peak(time, voltage, t_start, settle_fraction=0.5):
    """Peak above the pre-pulse baseline and its time from t_start.

    The amplitude keeps its sign, so an inverted pulse reads negative.
    A waveform whose extremum is not followed by a fall to settle_fraction
    of the peak is truncated and is refused.
    """
    time, voltage = _arrays(time, voltage)
    voltage = voltage.astype(float)
    before = time < t_start
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the pulse")
    if time[-1] <= t_start:
        raise MeasureError("waveform ends before the pulse")
    baseline = float(np.mean(voltage[before][-max(2, np.count_nonzero(before) // 4):]))
    after = ~before
    t_after = time[after]
    excursion = voltage[after] - baseline
    k = int(np.argmax(np.abs(excursion)))
    amplitude = float(excursion[k])
    if amplitude == 0:
        raise MeasureError("no pulse")
    if k >= excursion.size - 1:
        raise MeasureError("pulse peaks at the end of the waveform")
    tail = excursion[k:] * np.sign(amplitude)
    if np.min(tail) > settle_fraction * abs(amplitude):
        raise MeasureError("waveform truncated before the pulse falls")

    # refine the extremum with a parabola through three samples
    t_peak = t_after[k]
    if 0 < k < excursion.size - 1:
        t3 = t_after[k - 1:k + 2]
        y3 = excursion[k - 1:k + 2]
        a, b, c = np.polyfit(t3 - t_peak, y3, 2)
        if a != 0:
            shift = -b / (2 * a)
            if abs(shift) <= max(t3[2] - t3[1], t3[1] - t3[0]):
                t_peak += shift
                amplitude = float(c - b * b / (4 * a))
    return amplitude, float(t_peak - t_start)


def nonlinearity(charges, peaks):
    """Largest residual from a least-squares line, in percent of the line at full scale."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.ndim != 1 or charges.shape != peaks.shape or charges.size < 3:
        raise MeasureError("need at least three charge and peak pairs")
    if not np.all(np.isfinite(peaks)) or not np.all(np.isfinite(charges)):
        raise MeasureError("peaks hold NaN or inf")
    slope, offset = np.polyfit(charges, peaks, 1)
    full = slope * np.max(charges) + offset
    if full <= 0:
        raise MeasureError("line does not rise to full scale")
    residual = peaks - (slope * charges + offset)
    return float(100 * np.max(np.abs(residual)) / full)


def lock_time(time, value, low, high, t_enable):
    """Last time after t_enable at which value lies outside [low, high].

    Returns the whole window when the value is outside at the end.
    """
    time, value = _arrays(time, value)
    if low >= high:
        raise MeasureError("empty lock band")
    if time[-1] <= t_enable or time[0] > t_enable:
        raise MeasureError("waveform does not span the enable edge")
    window = time >= t_enable
    t = time[window]
    v = np.asarray(value, dtype=float)[window]
    outside = (v < low) | (v > high)
    if outside[-1]:
        return float(t[-1] - t_enable)
    if not np.any(outside):
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    return float(t[k + 1] - t_enable)


def integrated_noise(freq, density, f_low=1e3, f_high=2e9):
    """rms from a noise density in V/sqrt(Hz), integrated from f_low to f_high."""
    freq, density = _arrays(freq, density)
    if freq[0] > f_low * 1.001 or freq[-1] < f_high * 0.999:
        raise MeasureError("noise sweep does not span the band")
    band = (freq >= f_low * 0.999) & (freq <= f_high * 1.001)
    power = np.asarray(density, dtype=float)[band] ** 2
    return float(np.sqrt(np.trapezoid(power, freq[band])))


def enc_electrons(noise_rms, peak_per_electron):
    """Equivalent noise charge in electrons."""
    if not np.isfinite(noise_rms) or noise_rms < 0:
        raise MeasureError("noise must be a finite, non-negative rms")
    if not np.isfinite(peak_per_electron) or peak_per_electron <= 0:
        raise MeasureError("signal per electron must be positive")
    return float(noise_rms / peak_per_electron)


def worst(values, sense):
    """Worst of named values: the lowest for sense 'min', the highest for 'max'."""
    if not values:
        raise MeasureError("no values to pick from")
    for name, v in values.items():
        if v is None or not np.isfinite(v):
            raise MeasureError(f"value {name} is missing")
    pick = min if sense == "min" else max if sense == "max" else None
    if pick is None:
        raise MeasureError("sense must be 'min' or 'max'")
    name = pick(values, key=values.get)
    return name, float(values[name])
