"""Command benches of the whole circuit: locked, main, enc and linearity."""

import os
import sys
from pathlib import Path

import numpy as np

from . import chain
from .extract import (MeasureError, acquire_time, f3db, group_delay, group_delay_deviation, integrated_noise,
                      lock_time, noise_shares, nonlinearity, pulse_peak, enc_electrons)
from .ngspice import environment, run
from .table import read_complex, read_raw, read_wrdata

ELECTRON = 1.602176634e-19
TARGET_HZ = 40e6
BAND = 0.06

# single pulses after the forced operating point
PULSE_AT = 30e-9
PULSE_STOP = 160e-9


def prepare():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return env, folder


def check_temperatures(text, corner_temp):
    temps = chain.temperatures_in_log(text)
    if 27.0 not in temps or float(corner_temp) not in temps:
        raise MeasureError(f"analyses ran at {sorted(set(temps))}, not at 27 C and {corner_temp} C")


def ac_figures(table):
    freq, h = read_complex(table)
    return f3db(freq, h), group_delay_deviation(freq, h, TARGET_HZ), group_delay(freq, h)[0]


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def record_options():
    """Bench-only stimuli of the recorded runs, from the environment.

    LOCKED_REFERENCE_DC sets the reference's DC level in volts, and
    LOCKED_MASTER_OFFSET puts an offset source in volts at the master's input.
    """
    options = {}
    for key, name in (("LOCKED_REFERENCE_DC", "reference_dc"), ("LOCKED_MASTER_OFFSET", "master_offset")):
        value = os.environ.get(key)
        if value is None:
            continue
        try:
            options[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{key} is not a number: {value!r}") from error
        print(f"recorded run with {key} at {options[name]:g} V", flush=True)
    return options


def locked():
    env, folder = prepare()
    table = folder / "shaper_ac.txt"
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"], chain.T_SETTLED) + chain.force() + [
        f"let master_dc = {chain.MASTER_OUT_DC}",
        'echo "master_dc = $&master_dc"',
    ] + chain.shaper_ac(table.name)
    figures, text = run(chain.deck(env, control, **record_options()), folder, "locked")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    code, _ = chain.check_trim(figures, text)
    drift = chain.check_settled(figures)
    corner, deviation, delay = ac_figures(table)
    if "master_dc" not in figures:
        raise MeasureError("the master's DC output was not printed")
    master = figures["master_dc"]
    emit("code", code)
    emit("well_fb_mv", 1e3 * figures["well_fb_v"])
    emit("well_drift_mv", 1e3 * drift)
    emit("f3db_mhz", corner / 1e6)
    emit("gd_dev_pct", deviation)
    emit("gd_dc_ns", delay * 1e9)
    emit("master_dc_mv", 1e3 * abs(master))


def band_from_sweep(fb_values, corners, merge=1e-3):
    """Forward-bias band that maps to 40 MHz within 6 %, from forced-vctrl AC runs.

    The sweep covers the whole well range, so an edge that lies beyond it is
    open (infinite), and None means that no forward bias reaches the band.
    Points closer than `merge` in forward bias are taken as one.
    """
    fb = np.asarray(fb_values, dtype=float)
    f = np.asarray(corners, dtype=float)
    if fb.size < 2 or fb.shape != f.shape or not np.all(np.isfinite(fb)) or not np.all(np.isfinite(f)):
        raise MeasureError("need at least two finite bias and corner pairs")
    order = np.argsort(fb)
    fb, f = fb[order], f[order]
    keep = np.concatenate(([True], np.diff(fb) > merge))
    fb, f = fb[keep], f[keep]
    if fb.size < 2:
        raise MeasureError("the sweep moved the forward bias by less than 1 mV")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("corner does not rise with forward bias over the sweep")
    low, high = TARGET_HZ * (1 - BAND), TARGET_HZ * (1 + BAND)
    if f[-1] < low or f[0] > high:
        return None
    fb_low = float(np.interp(low, f, fb)) if f[0] < low else -np.inf
    fb_high = float(np.interp(high, f, fb)) if f[-1] > high else np.inf
    return fb_low, fb_high


def main():
    env, folder = prepare()
    wave = folder / "lock_wave.txt"
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"], step=chain.PULSE_STEP) + [
        "let vdiff = v(outp) - v(outn)",
        "let isup = -i(vsup)",
        f"wrdata {wave.name} vfb vdiff isup",
    ]

    # release vctrl from each end of the well range
    control += chain.well_ends()
    control += chain.acquire("acquire_fb400.txt", "$vc_clamp_value")
    control += chain.acquire("acquire_fb0.txt", f"{chain.VREG}")

    # forced sweep over the whole well range for the lock band
    points = 9
    for k in range(points):
        table = f"band_{k}.txt"
        control += [f"let vset = $vc_clamp_value + {k} * ({chain.VREG} - $vc_clamp_value) / {points - 1}",
                    "alter vforce dc=$&vset", "alter rforce = 1",
                    "op", f"let fbset = {chain.WELL_BIAS}", f'echo "band_fb_{k} = $&fbset"']
        control += chain.shaper_ac(table)
    figures, text = run(chain.deck(env, control), folder, "main")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    chain.check_trim(figures, text)

    # lock band from the forced sweep
    fbs, corners = [], []
    for k in range(points):
        freq, h = read_complex(folder / f"band_{k}.txt")
        fbs.append(figures[f"band_fb_{k}"])
        corners.append(f3db(freq, h))
        emit(f"band_{k}_fb_mv", 1e3 * fbs[-1])
        emit(f"band_{k}_f3db_mhz", corners[-1] / 1e6)
    band = band_from_sweep(fbs, corners)

    # lock, ripple, offset, power and pulse from the preset run
    t, (fb, vdiff, isup) = read_wrdata(wave, 3)
    t_pulse = 21e-6
    window = chain.T_LOCK - chain.T_ENABLE
    if band is None:
        print("no forward bias of the well range reaches the lock band", flush=True)
        emit("lock_us", 1e6 * window)
    else:
        emit("lock_us", 1e6 * lock_time(t, fb, *band, chain.T_ENABLE))
    quiet = (t >= 18e-6) & (t < t_pulse)
    emit("well_ripple_mv", 1e3 * float(np.ptp(fb[quiet])))
    emit("out_offset_mv", 1e3 * float(np.mean(vdiff[quiet])))
    emit("power_mw", 1e3 * float(env_vdd(env) * np.mean(isup[quiet])))
    late = t >= 20e-6
    amplitude, peaking = pulse_peak(t[late], vdiff[late], t_pulse)
    emit("peak_mv", 1e3 * amplitude)
    emit("peaking_ns", 1e9 * peaking)

    # acquisition from both ends
    runs = {}
    for name in ("fb400", "fb0"):
        t_run, (fb_run,) = read_wrdata(folder / f"acquire_{name}.txt", 1)
        runs[name] = (t_run, fb_run)
        emit(f"start_{name}_mv", 1e3 * float(fb_run[0]))
        emit(f"final_{name}_mv", 1e3 * float(fb_run[-1]))
    if band is None:
        emit("acquire_us", 1e6 * window)
    else:
        emit("acquire_us", 1e6 * acquire_time(runs, *band, chain.T_ENABLE, fbs, corners))


def env_vdd(env):
    return float(env["SIGNOFF_VDD"])


def enc():
    env, folder = prepare()
    noise = folder / "noise.raw"
    pulse = folder / "pulse.txt"
    charge = 1e-15
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"], chain.T_SETTLED) + chain.force() + [
        "* ngspice's noise analysis runs only on the Sparse solver",
        "option sparse",
        "noise v(outp,outn) idet dec 20 1k 2.5g 1",
        "setplot previous",
        "set filetype=binary",
        f"write {noise.name}",
        f"alter @idet[pulse] = [ 0 {charge / 2e-9:g} {PULSE_AT:g} 0.2n 0.2n 1.8n 1 ]",
        f"tran 0.1n {PULSE_STOP:g}",
        "let vdiff = v(outp) - v(outn)",
        f"wrdata {pulse.name} vdiff",
    ]
    figures, text = run(chain.deck(env, control), folder, "enc")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    chain.check_trim(figures, text)
    chain.check_settled(figures)
    vectors = read_raw(noise, "Noise Spectral Density Curves")
    shares, rms = noise_shares(vectors["frequency"], vectors)
    t, (vdiff,) = read_wrdata(pulse, 1)
    amplitude, _ = pulse_peak(t, vdiff, PULSE_AT)
    per_electron = amplitude / (charge / ELECTRON)
    emit("noise_uv", 1e6 * rms)
    emit("gain_uv_per_e", 1e6 * per_electron)
    for name, value in shares.items():
        emit(f"enc_{name}_e", enc_electrons(value, per_electron))
    emit("enc_e", enc_electrons(rms, per_electron))


def linearity():
    env, folder = prepare()
    charges = [1, 2, 4, 6, 8, 10, 12]
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"], chain.T_SETTLED) + chain.force()
    for q in charges:
        control += [f"alter @idet[pulse] = [ 0 {q * 1e-15 / 2e-9:g} {PULSE_AT:g} 0.2n 0.2n 1.8n 1 ]",
                    f"tran 0.1n {PULSE_STOP:g}", "let vdiff = v(outp) - v(outn)",
                    f"wrdata pulse_{q}fc.txt vdiff"]
    figures, text = run(chain.deck(env, control), folder, "linearity")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    chain.check_trim(figures, text)
    chain.check_settled(figures)
    peaks = []
    for q in charges:
        t, (vdiff,) = read_wrdata(folder / f"pulse_{q}fc.txt", 1)
        peaks.append(pulse_peak(t, vdiff, PULSE_AT)[0])
        emit(f"peak_{q}fc_mv", 1e3 * peaks[-1])
    emit("inl_pct", nonlinearity(charges, peaks))


BENCHES = {"locked": locked, "main": main, "enc": enc, "linearity": linearity}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: python3 -m measure.benches " + "|".join(BENCHES))
    try:
        BENCHES[sys.argv[1]]()
    except MeasureError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
