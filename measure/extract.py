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


def unity_gain(freq, response):
    """First frequency where |H| falls through 1, interpolated in log frequency and dB.

    An integrator's gain falls through unity once. A response that starts
    below 1, or never reaches it within the sweep, has no such point.
    """
    freq, response = _arrays(freq, response)
    magnitude = np.abs(response)
    if magnitude[0] <= 1:
        raise MeasureError("gain is at or below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("gain never falls through 1 within the sweep")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


def tail_fraction(time, voltage, t_start, delay=1e-6):
    """Pulse level `delay` after its peak over the peak, both above the pre-pulse baseline.

    A positive value is a tail of the pulse's own sign, a negative one an
    undershoot. A waveform that ends before the delay is refused.
    """
    time, voltage = _arrays(time, voltage)
    amplitude, t_peak = pulse_peak(time, voltage, t_start)
    t_read = t_start + t_peak + delay
    if time[-1] < t_read:
        raise MeasureError(f"waveform ends {1e9 * (t_read - time[-1]):.0f} ns before the tail is read")
    before = time < t_start
    count = np.count_nonzero(before)
    baseline = float(np.mean(voltage[before][-max(2, count // 4):]))
    level = float(np.interp(t_read, time, voltage)) - baseline
    return level / amplitude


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


def corner_at(fb, fb_points, corners):
    """Corner frequency at a forward bias, interpolated in a forced-bias sweep."""
    fb_points = np.asarray(fb_points, dtype=float)
    corners = np.asarray(corners, dtype=float)
    if fb_points.size < 2 or fb_points.shape != corners.shape:
        raise MeasureError("need a sweep of at least two bias and corner pairs")
    if not np.all(np.isfinite(fb_points)) or not np.all(np.isfinite(corners)):
        raise MeasureError("sweep holds NaN or inf")
    order = np.argsort(fb_points)
    fb_points, corners = fb_points[order], corners[order]
    if not np.isfinite(fb) or fb < fb_points[0] or fb > fb_points[-1]:
        raise MeasureError(f"forward bias {fb} lies outside the sweep")
    return float(np.interp(fb, fb_points, corners))


def acquire_time(runs, low, high, t_enable, fb_points, corners, settle=1e-6, spread=0.01):
    """Later lock time of runs released from different starts.

    runs maps a name to (time, forward bias). The whole window is returned when
    any run ends outside the band or beyond the sweep, or when the final
    corners, taken over the last `settle` seconds, differ by more than `spread`.
    """
    if len(runs) < 2:
        raise MeasureError("acquisition needs runs from at least two starts")
    times, finals, windows = {}, {}, {}
    for name, (t, fb) in runs.items():
        t, fb = _arrays(t, fb)
        fb = fb.astype(float)
        times[name] = lock_time(t, fb, low, high, t_enable)
        windows[name] = float(t[-1] - t_enable)
        tail = t >= t[-1] - settle
        finals[name] = float(np.mean(fb[tail]))
    window = max(windows.values())
    if any(times[n] >= windows[n] for n in runs):
        return window
    if any(fb < np.min(fb_points) or fb > np.max(fb_points) for fb in finals.values()):
        # a final beyond the forced sweep has no corner to compare
        return window
    final_corners = [corner_at(fb, fb_points, corners) for fb in finals.values()]
    if max(final_corners) > (1 + spread) * min(final_corners):
        return window
    return worst(times, "max")[1]


NOISE_GROUPS = ("csa", "dummy", "rail", "signal", "cmff", "cmfb", "shaper_other", "tuning", "bench")


def noise_group(device):
    """Share of the ENC table that a device of the whole-circuit netlist belongs to."""
    path = device.lower().split(".")
    if len(path) < 2 or "xdut" not in path:
        return "bench"
    inner = path[path.index("xdut") + 1:]
    if not inner:
        raise MeasureError(f"device {device} has no instance below the top cell")
    top = inner[0]
    if top == "xcsa":
        return "csa"
    if top.startswith("xdummy"):
        return "dummy"
    if top in ("xregulator", "xbias"):
        return "rail"
    if top == "xtuning":
        return "tuning"
    if top != "xshaper":
        return "shaper_other" if top.startswith("xw") else "tuning"
    if any(part.startswith("xcm") for part in inner):
        return "cmfb"
    leaf = inner[-2] if len(inner) >= 2 else inner[-1]
    if leaf[:3] in ("xna", "xpa", "xnb", "xpb"):
        return "signal"
    if leaf[:3] in ("xnc", "xpc", "xnx", "xpx"):
        return "cmff"
    return "shaper_other"


def device_totals(names):
    """Names of per-device total noise vectors among a noise plot's vectors.

    A device's parts are named after it with a suffix, so a vector whose name
    extends another vector's name by '_' and more is a part, not a device.
    """
    devices = sorted(n[len("onoise_"):] for n in names
                     if n.startswith("onoise_") and n != "onoise_spectrum")
    totals = []
    present = set(devices)
    for name in devices:
        pieces = name.split("_")
        if any("_".join(pieces[:k]) in present for k in range(1, len(pieces))):
            continue
        totals.append(name)
    if not totals:
        raise MeasureError("noise plot holds no per-device vectors")
    return totals


def noise_shares(freq, vectors, f_low=1e3, f_high=2e9, tolerance=0.02):
    """Integrated output noise of each group, and the total, in V rms.

    vectors maps a vector name of ngspice's noise1 plot to its density. The
    groups' powers must add up to the total within `tolerance`.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasureError("noise plot has no onoise_spectrum")
    total = integrated_noise(freq, vectors["onoise_spectrum"], f_low, f_high)
    powers = dict.fromkeys(NOISE_GROUPS, 0.0)
    for device in device_totals(vectors):
        rms = integrated_noise(freq, vectors["onoise_" + device], f_low, f_high)
        powers[noise_group(device)] += rms ** 2
    summed = sum(powers.values())
    if total <= 0 or abs(summed / total ** 2 - 1) > tolerance:
        raise MeasureError(f"device noise adds to {np.sqrt(summed):.4g} V, total is {total:.4g} V")
    return {name: float(np.sqrt(p)) for name, p in powers.items()}, total
