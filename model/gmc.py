"""Locked-corner equations."""

import numpy as np

from measure.benches import ELECTRON, TARGET_HZ
from measure.chain import MASTER_DC_GAIN, REFERENCE_HZ
from measure.extract import MeasureError, f3db, group_delay_deviation, integrated_noise


def master_ugf(gain, reference=REFERENCE_HZ, dc_gain=MASTER_DC_GAIN):
    """Unity-gain frequency of a damped integrator from its gain at the reference.

    |A(f)| = A0 / sqrt(1 + (A0 f / fu)^2), solved for fu.
    """
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0) or np.any(gain >= dc_gain):
        raise MeasureError("master gain must lie between 0 and its DC gain")
    return reference * gain / np.sqrt(1 - (gain / dc_gain) ** 2)


def trim_code(gains, dc_gains=MASTER_DC_GAIN):
    """Code whose master unity-gain frequency lies nearest the reference, at 27 C and the trim point.

    The frequency must fall as the code adds capacitance. Of the last code
    at or above the reference and the first below, the nearer is taken.
    The master's DC gain may be given for each code.
    """
    ugf = master_ugf(gains, dc_gain=np.asarray(dc_gains, dtype=float))
    if ugf.size != 32:
        raise MeasureError(f"need the gain at 32 codes, got {ugf.size}")
    if np.any(np.diff(ugf) >= 0):
        raise MeasureError("master unity-gain frequency does not fall with code")
    above = np.nonzero(ugf >= REFERENCE_HZ)[0]
    if above.size == 0:
        return 0, ugf
    up = int(above[-1])
    if up == 31:
        return 31, ugf
    return (up if ugf[up] - REFERENCE_HZ <= REFERENCE_HZ - ugf[up + 1] else up + 1), ugf


def lock_bias(fb, gain):
    """Forward bias at which the master's gain at the reference is one.

    The gain must rise with forward bias. Outside the sweep the loop sits at
    the clamp, which is returned with clamped set.
    """
    fb = np.asarray(fb, dtype=float)
    level = np.log(np.asarray(gain, dtype=float))
    if fb.size < 2 or np.any(np.diff(fb) <= 0):
        raise MeasureError("forward bias must rise over the sweep")
    if np.any(np.diff(level) <= 0):
        raise MeasureError("master gain does not rise with forward bias")
    if level[0] > 0:
        return float(fb[0]), True
    if level[-1] < 0:
        return float(fb[-1]), True
    return float(np.interp(0.0, level, fb)), False


def node_admittance(z11, z21, z12, z22):
    """Node admittance matrix of a two-node block from its transimpedances, at each frequency.

    Entry (j, k) is the current into node j per volt on node k, counted
    positive out of the node, so Y[k, k] = G_k + j w C_k, and a transconductor
    from node k into node j gives -gm at (j, k).
    """
    z = np.stack([np.stack([z11, z12], -1), np.stack([z21, z22], -1)], -2)
    if np.any(np.abs(np.linalg.det(z)) == 0):
        raise MeasureError("singular node transimpedance")
    return np.linalg.inv(z)


def biquad(freq, y, f_ref):
    """Node capacitances, conductances, gm, f0 and Q of a biquad from its node admittance.

    Node 1 integrates, node 2 is the output, and the feedback from node 2 to
    node 1 is inverted:
        (G1 + s C1) v1 - gb v2 = i1,   -gf v1 + (G2 + s C2) v2 = i2
        w0^2 = (G1 G2 + gf gb) / (C1 C2),   Q = w0 C1 C2 / (C1 G2 + C2 G1)
    """
    k = int(np.argmin(np.abs(freq - f_ref)))
    w = 2 * np.pi * freq[k]
    yk = y[k]
    c1, c2 = yk[0, 0].imag / w, yk[1, 1].imag / w
    g1, g2 = yk[0, 0].real, yk[1, 1].real
    gf, gb = -yk[1, 0].real, yk[0, 1].real
    if min(c1, c2, gf, gb) <= 0:
        raise MeasureError("biquad node capacitance or gm is not positive")
    w0 = np.sqrt((g1 * g2 + gf * gb) / (c1 * c2))
    q = w0 * c1 * c2 / (c1 * g2 + c2 * g1)
    return {"c1": c1, "c2": c2, "g1": g1, "g2": g2, "gf": gf, "gb": gb, "f0": w0 / (2 * np.pi), "q": q}


def mim_capacitance(freq, current, f_ref):
    """Capacitance of a MIM node held by a 1 V differential source, from its current."""
    k = int(np.argmin(np.abs(freq - f_ref)))
    c = -current[k].imag / (2 * np.pi * freq[k])
    if c <= 0:
        raise MeasureError("MIM node draws no capacitive current")
    return float(c)


def shaper(h1, h2):
    """The cascade of the two biquads, each loaded by the next stage."""
    return np.asarray(h1) * np.asarray(h2)


def corner(freq, h):
    """-3 dB frequency and group-delay deviation to 40 MHz of a shaper response."""
    return f3db(freq, h), group_delay_deviation(freq, h, TARGET_HZ)


def pulse(freq, spectrum, t_stop):
    """Time response of a spectrum given on f = k df, k = 1..N, by inverse transform.

    The DC bin takes the real part of the first point. The period 1/df must be
    much longer than the response.
    """
    freq = np.asarray(freq, dtype=float)
    df = freq[0]
    if not np.allclose(freq, df * np.arange(1, freq.size + 1), rtol=1e-6):
        raise MeasureError("the pulse needs a linear grid that starts at its own step")
    bins = np.concatenate(([spectrum[0].real], spectrum))
    n = 2 * freq.size
    wave = np.fft.irfft(bins, n) * n * df
    t = np.arange(n) / (n * df)
    keep = t <= t_stop
    return t[keep], wave[keep]


def charge_pulse(freq, width):
    """Spectrum of a unit charge delivered as a rectangle of `width`."""
    x = 2j * np.pi * np.asarray(freq) * width
    return (1 - np.exp(-x)) / x


def peak_per_electron(freq, transfer, width=2e-9, t_stop=1e-6):
    """Peak output per electron of a chain with transimpedance `transfer` from the detector."""
    t, wave = pulse(freq, transfer * charge_pulse(freq, width), t_stop)
    peak = float(np.max(wave))
    if peak <= 0 or peak < abs(float(np.min(wave))):
        raise MeasureError("the shaped pulse is not a positive peak")
    return peak * ELECTRON, t[int(np.argmax(wave))]


def output_power(freq, gain, noise_freq):
    """|H|^2 of a low-pass gain on the noise grid, flat below its sweep and falling as f^-4 above."""
    power = np.abs(gain) ** 2
    inside = np.interp(noise_freq, freq, power)
    above = power[-1] * (freq[-1] / np.maximum(noise_freq, freq[-1])) ** 4
    return np.where(noise_freq > freq[-1], above, inside)


def enc(freq, h2, first, second, per_electron, f_low=1e3, f_high=2e9):
    """ENC in electrons, total and by share, from the two biquads' output noise.

    The first run gives the noise at biquad 1's output, the CSA pair's
    included, and the second biquad 2's own noise at the shaper output:
        S_out = S_1 |H2|^2 + S_2
    """
    f1, total1, groups1 = first
    f2, total2, groups2 = second
    if f1.shape != f2.shape or not np.allclose(f1, f2):
        raise MeasureError("the two noise runs are not on one grid")
    gain = output_power(freq, h2, f1)
    shares = {}
    for name in sorted(set(groups1) | set(groups2)):
        power = groups1.get(name, 0.0) ** 2 * gain + groups2.get(name, 0.0) ** 2
        shares[name] = integrated_noise(f1, np.sqrt(power), f_low, f_high) / per_electron
    total = integrated_noise(f1, np.sqrt(total1 ** 2 * gain + total2 ** 2), f_low, f_high) / per_electron
    summed = np.sqrt(sum(v ** 2 for v in shares.values()))
    if abs(summed / total - 1) > 0.02:
        raise MeasureError(f"shares add to {summed:.4g} e-, total is {total:.4g} e-")
    return total, shares
