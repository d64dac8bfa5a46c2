"""Extractor tests on analytic responses."""

import numpy as np
import pytest
from scipy import signal

from measure.extract import (MeasureError, acquire_time, corner_at, enc_electrons, f3db, group_delay,
                             group_delay_deviation, integrated_noise, lock_time, nonlinearity,
                             pulse_peak, tail_fraction, unity_gain, worst)

CORNER = 40e6


def bessel(corner=CORNER):
    return signal.bessel(4, 2 * np.pi * corner, analog=True, norm="mag")


def response(corner=CORNER, f_max=400e6):
    freq = np.logspace(4, np.log10(f_max), 2000)
    _, h = signal.freqs(*bessel(corner), worN=2 * np.pi * freq)
    return freq, h


def shaped_pulse(corner=CORNER, tau=50e-9, t_stop=300e-9, sign=1.0):
    """CSA step with exponential decay through the Bessel shaper, starting at 20 ns."""
    b, a = bessel(corner)
    csa = ([1.0, 0.0], [1.0, 1.0 / tau])
    num = np.polymul(b, csa[0])
    den = np.polymul(a, csa[1])
    t = np.linspace(0, t_stop, 6001)
    u = (t >= 20e-9).astype(float)
    _, y, _ = signal.lsim((num, den), u, t)
    return t, sign * y


# corner frequency
def test_f3db_known_answer():
    freq, h = response()
    assert f3db(freq, h) == pytest.approx(CORNER, rel=0.005)


def test_f3db_catches_doubled_time_constant():
    freq, h = response(CORNER / 2)
    assert f3db(freq, h) == pytest.approx(CORNER / 2, rel=0.005)


def test_f3db_rejects_short_sweep():
    freq, h = response(f_max=30e6)
    with pytest.raises(MeasureError):
        f3db(freq, h)


# group delay
def test_group_delay_dc_value():
    freq, h = response()
    delay = group_delay(freq, h)
    assert delay[0] == pytest.approx(8.41e-9, rel=0.01)


def test_group_delay_doubles_with_time_constant():
    freq, h = response(CORNER / 2)
    assert group_delay(freq, h)[0] == pytest.approx(2 * 8.41e-9, rel=0.01)


def test_group_delay_deviation_of_bessel():
    freq, h = response()
    assert group_delay_deviation(freq, h, CORNER) == pytest.approx(1.8, abs=0.3)


def test_group_delay_rejects_magnitude_only():
    freq, h = response()
    with pytest.raises(MeasureError):
        group_delay(freq, np.abs(h))


def test_group_delay_deviation_rejects_short_sweep():
    freq, h = response(f_max=30e6)
    with pytest.raises(MeasureError):
        group_delay_deviation(freq, h, CORNER)


# pulse peak
def test_pulse_peak_known_answer():
    t, v = shaped_pulse()
    amplitude, t_peak = pulse_peak(t, v, 20e-9)
    assert amplitude == pytest.approx(0.85, abs=0.02)
    assert t_peak == pytest.approx(15.7e-9, abs=0.8e-9)


def test_pulse_peak_catches_doubled_time_constant():
    _, t_fast = pulse_peak(*shaped_pulse(), 20e-9)
    _, t_slow = pulse_peak(*shaped_pulse(CORNER / 2), 20e-9)
    assert t_slow > 1.5 * t_fast


def test_pulse_peak_keeps_sign_of_inverted_pulse():
    amplitude, _ = pulse_peak(*shaped_pulse(sign=-1.0), 20e-9)
    assert amplitude == pytest.approx(-0.85, abs=0.02)


def test_pulse_peak_rejects_truncated_waveform():
    t, v = shaped_pulse()
    cut = t < 40e-9
    with pytest.raises(MeasureError):
        pulse_peak(t[cut], v[cut], 20e-9)


def test_pulse_peak_rejects_missing_baseline():
    t, v = shaped_pulse()
    with pytest.raises(MeasureError):
        pulse_peak(t[t >= 20e-9], v[t >= 20e-9], 20e-9)


def test_pulse_peak_rejects_nan():
    t, v = shaped_pulse()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        pulse_peak(t, v, 20e-9)


# nonlinearity
def test_nonlinearity_of_straight_line_is_zero():
    q = np.array([1, 2, 4, 6, 8, 10, 12.0])
    assert nonlinearity(q, 16.7 * q + 3) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_known_answer():
    q = np.array([0.0, 1.0, 2.0])
    peaks = np.array([0.0, 1.1, 2.0])
    # line 0.0333 + q; residuals -0.0333, +0.0667, -0.0333; full scale 2.0333
    assert nonlinearity(q, peaks) == pytest.approx(100 * 0.06667 / 2.03333, rel=1e-3)


def test_nonlinearity_rejects_too_few_points():
    with pytest.raises(MeasureError):
        nonlinearity([1, 2], [1, 2])


# lock time
def test_lock_time_last_exit():
    t = np.linspace(0, 25e-6, 2501)
    v = 0.2 + 0.05 * np.exp(-(t - 1e-6) / 2e-6) * (t >= 1e-6)
    expected = 1e-6 + 2e-6 * np.log(0.05 / 0.01)
    assert lock_time(t, v, 0.19, 0.21, 1e-6) == pytest.approx(expected - 1e-6, abs=2e-8)


def test_lock_time_from_below():
    t = np.linspace(0, 25e-6, 2501)
    v = 0.2 - 0.05 * np.exp(-(t - 1e-6) / 2e-6) * (t >= 1e-6)
    expected = 2e-6 * np.log(0.05 / 0.01)
    assert lock_time(t, v, 0.19, 0.21, 1e-6) == pytest.approx(expected, abs=2e-8)


def test_lock_time_never_inside_is_whole_window():
    t = np.linspace(0, 25e-6, 251)
    assert lock_time(t, np.full(t.size, 0.3), 0.19, 0.21, 1e-6) == pytest.approx(24e-6)


# noise
def test_integrated_noise_white():
    f = np.logspace(3, np.log10(2e9), 500)
    rms = integrated_noise(f, np.full(f.size, 1e-9))
    assert rms == pytest.approx(1e-9 * np.sqrt(2e9 - 1e3), rel=1e-6)


def test_integrated_noise_rejects_short_sweep():
    f = np.logspace(3, 8, 100)
    with pytest.raises(MeasureError):
        integrated_noise(f, np.full(f.size, 1e-9))


def test_enc_rejects_bad_gain():
    with pytest.raises(MeasureError):
        enc_electrons(1e-3, 0.0)
    assert enc_electrons(2e-3, 1e-5) == pytest.approx(200)


# worst of several
def test_worst_min_both_orders():
    assert worst({"a": 50.0, "b": 40.0}, "min") == ("b", 40.0)
    assert worst({"b": 40.0, "a": 50.0}, "min") == ("b", 40.0)
    assert worst({"a": 40.0, "b": 50.0}, "min") == ("a", 40.0)


def test_worst_max_both_orders():
    assert worst({"a": 1.0, "b": 3.0}, "max") == ("b", 3.0)
    assert worst({"a": 3.0, "b": 1.0}, "max") == ("a", 3.0)


def test_worst_rejects_missing():
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": float("nan")}, "max")
    with pytest.raises(MeasureError):
        worst({}, "min")


# acquisition from both ends of the well range
FB_SWEEP = [0.1, 0.2, 0.3]
F_SWEEP = [36e6, 40e6, 44e6]


def released(start, final, tau, t_enable=1e-6):
    t = np.linspace(0, 25e-6, 2501)
    fb = np.where(t < t_enable, start, final + (start - final) * np.exp(-(t - t_enable) / tau))
    return t, fb


def entry(start, final, tau, edge):
    """Time after enable at which an exponential from start reaches edge."""
    return tau * np.log((start - final) / (edge - final))


def test_corner_at_interpolates():
    assert corner_at(0.25, FB_SWEEP, F_SWEEP) == pytest.approx(42e6)
    assert corner_at(0.25, FB_SWEEP[::-1], F_SWEEP[::-1]) == pytest.approx(42e6)


def test_corner_at_refuses_outside_sweep():
    with pytest.raises(MeasureError):
        corner_at(0.5, FB_SWEEP, F_SWEEP)


def test_acquire_known_answer_both_orders():
    low, high = 0.17, 0.23
    slow = released(0.0, 0.2, 4e-6)
    fast = released(0.4, 0.2, 1e-6)
    expected = entry(0.0, 0.2, 4e-6, low)
    for runs in ({"low": slow, "high": fast}, {"high": fast, "low": slow}):
        got = acquire_time(runs, low, high, 1e-6, FB_SWEEP, F_SWEEP)
        assert got == pytest.approx(expected, abs=2e-8)
    slow_high = released(0.4, 0.2, 4e-6)
    fast_low = released(0.0, 0.2, 1e-6)
    got = acquire_time({"low": fast_low, "high": slow_high}, low, high, 1e-6, FB_SWEEP, F_SWEEP)
    assert got == pytest.approx(entry(0.4, 0.2, 4e-6, high), abs=2e-8)


def test_acquire_dead_loop_is_whole_window():
    t = np.linspace(0, 25e-6, 2501)
    stuck = (t, np.full(t.size, 0.0))
    assert acquire_time({"low": stuck, "high": released(0.4, 0.2, 1e-6)}, 0.17, 0.23, 1e-6,
                        FB_SWEEP, F_SWEEP) == pytest.approx(24e-6)


def test_acquire_split_finals_are_whole_window():
    # both inside the band, but 0.18 and 0.22 map to 39.2 and 40.8 MHz, 4 % apart
    runs = {"low": released(0.0, 0.18, 1e-6), "high": released(0.4, 0.22, 1e-6)}
    assert acquire_time(runs, 0.17, 0.23, 1e-6, FB_SWEEP, F_SWEEP) == pytest.approx(24e-6)


def test_acquire_refuses_one_run_and_garbage():
    with pytest.raises(MeasureError):
        acquire_time({"low": released(0.0, 0.2, 1e-6)}, 0.17, 0.23, 1e-6, FB_SWEEP, F_SWEEP)
    t, fb = released(0.0, 0.2, 1e-6)
    fb[10] = np.nan
    with pytest.raises(MeasureError):
        acquire_time({"low": (t, fb), "high": released(0.4, 0.2, 1e-6)}, 0.17, 0.23, 1e-6,
                     FB_SWEEP, F_SWEEP)


def test_acquire_final_beyond_sweep_is_whole_window():
    runs = {"low": released(0.0, 0.2, 1e-6), "high": released(0.4, 0.35, 1e-6)}
    assert acquire_time(runs, 0.17, np.inf, 1e-6, FB_SWEEP, F_SWEEP) == pytest.approx(24e-6)


# unity-gain frequency
def integrator(unity, dc_gain=5.4, f_max=50e6):
    """Lossy integrator A / (1 + s A / wu) with unity-gain frequency near `unity`."""
    freq = np.logspace(5, np.log10(f_max), 400)
    s = 2j * np.pi * freq
    return freq, dc_gain / (1 + s * dc_gain / (2 * np.pi * unity))


def test_unity_gain_known_answer():
    freq, h = integrator(5e6)
    exact = 5e6 * np.sqrt(1 - 1 / 5.4 ** 2)
    assert unity_gain(freq, h) == pytest.approx(exact, rel=1e-3)


def test_unity_gain_catches_doubled_frequency():
    freq, h = integrator(10e6)
    assert unity_gain(freq, h) == pytest.approx(2 * 5e6 * np.sqrt(1 - 1 / 5.4 ** 2), rel=1e-3)


def test_unity_gain_refuses_rising_gain():
    freq, h = integrator(5e6)
    with pytest.raises(MeasureError):
        unity_gain(freq, 1 / h)


def test_unity_gain_refuses_sweep_without_crossing():
    freq, h = integrator(5e6, f_max=3e6)
    with pytest.raises(MeasureError):
        unity_gain(freq, h)


def test_unity_gain_refuses_garbled_input():
    freq, h = integrator(5e6)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        unity_gain(freq, h)
    with pytest.raises(MeasureError):
        unity_gain(freq[::-1], h)


# pulse tail
def exponential_tail(tau=200e-9, floor=0.0, sign=1.0):
    """Peak of 1 at 20 ns after a 10 ns rise, then a decay with `tau` to `floor`."""
    t = np.linspace(0, 3e-6, 30001)
    rise = np.clip((t - 10e-9) / 10e-9, 0, 1)
    decay = np.where(t > 20e-9, floor + (1 - floor) * np.exp(-(t - 20e-9) / tau), 1.0)
    return t, sign * np.where(t <= 20e-9, rise, decay)


def test_tail_known_answer():
    t, v = exponential_tail()
    assert tail_fraction(t, v, 5e-9) == pytest.approx(np.exp(-5), abs=2e-4)


def test_tail_catches_doubled_time_constant():
    t, v = exponential_tail(tau=400e-9)
    assert tail_fraction(t, v, 5e-9) == pytest.approx(np.exp(-2.5), abs=2e-4)


def test_tail_undershoot_is_negative_for_either_sign():
    assert tail_fraction(*exponential_tail(tau=100e-9, floor=-0.05), 5e-9) == pytest.approx(-0.05, abs=1e-3)
    assert tail_fraction(*exponential_tail(tau=100e-9, floor=-0.05, sign=-1.0), 5e-9) == pytest.approx(-0.05, abs=1e-3)


def test_tail_refuses_short_waveform():
    t, v = exponential_tail()
    keep = t < 0.8e-6
    with pytest.raises(MeasureError):
        tail_fraction(t[keep], v[keep], 5e-9)


def test_tail_refuses_garbled_input():
    t, v = exponential_tail()
    v[100] = np.inf
    with pytest.raises(MeasureError):
        tail_fraction(t, v, 5e-9)
