"""Command benches of the whole circuit: locked, main, enc and linearity."""

import sys
from pathlib import Path

import numpy as np

from . import chain
from .extract import (MeasureError, f3db, group_delay, group_delay_deviation, integrated_noise,
                      lock_time, nonlinearity, pulse_peak, enc_electrons)
from .ngspice import environment, run
from .table import read_complex, read_wrdata

ELECTRON = 1.602176634e-19
TARGET_HZ = 40e6
BAND = 0.06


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


def locked():
    env, folder = prepare()
    table = folder / "shaper_ac.txt"
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"]) + chain.force() + [
        f"let master_dc = {chain.MASTER_OUT_DC}",
        'echo "master_dc = $&master_dc"',
    ] + chain.shaper_ac(table.name)
    figures, text = run(chain.deck(env, control), folder, "locked")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    code, _ = chain.check_trim(figures)
    corner, deviation, delay = ac_figures(table)
    master = figures.get("master_dc")
    emit("code", code)
    emit("well_fb_mv", 1e3 * figures["well_fb_v"])
    emit("f3db_mhz", corner / 1e6)
    emit("gd_dev_pct", deviation)
    emit("gd_dc_ns", delay * 1e9)
    if master is not None:
        emit("master_dc_mv", 1e3 * abs(master))


def band_from_sweep(fb_values, corners):
    """Forward-bias band that maps to 40 MHz within 6 %, from forced-vctrl AC runs."""
    fb = np.asarray(fb_values, dtype=float)
    f = np.asarray(corners, dtype=float)
    order = np.argsort(fb)
    fb, f = fb[order], f[order]
    if np.any(np.diff(f) <= 0):
        raise MeasureError("corner does not rise with forward bias over the sweep")
    low, high = TARGET_HZ * (1 - BAND), TARGET_HZ * (1 + BAND)
    if f[0] > low or f[-1] < high:
        raise MeasureError("forced sweep does not span the lock band")
    return float(np.interp(low, f, fb)), float(np.interp(high, f, fb))


def main():
    env, folder = prepare()
    wave = folder / "lock_wave.txt"
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"]) + [
        "let vdiff = v(outp) - v(outn)",
        "let isup = -i(vsup)",
        f"wrdata {wave.name} vfb vdiff isup",
    ]
    offsets = [-0.12, -0.08, -0.04, 0.0, 0.04, 0.08, 0.12]
    for k, offset in enumerate(offsets):
        table = f"band_{k}.txt"
        control += [f"let vset = vlock + ({offset})", "alter vforce dc=$&vset", "alter rforce = 1",
                    "op", f"let fbset = {chain.VREG} - v(vwell)", f'echo "band_fb_{k} = $&fbset"']
        control += chain.shaper_ac(table)
    figures, text = run(chain.deck(env, control), folder, "main")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    chain.check_trim(figures)

    # lock band from the forced sweep
    fbs, corners = [], []
    for k in range(len(offsets)):
        freq, h = read_complex(folder / f"band_{k}.txt")
        fbs.append(figures[f"band_fb_{k}"])
        corners.append(f3db(freq, h))
    low, high = band_from_sweep(fbs, corners)

    # lock, ripple, power and pulse from the transient
    t, (fb, vdiff, isup) = read_wrdata(wave, 3)
    t_pulse = 21e-6
    emit("lock_us", 1e6 * lock_time(t, fb, low, high, chain.T_ENABLE))
    quiet = (t >= 18e-6) & (t < t_pulse)
    emit("well_ripple_mv", 1e3 * float(np.ptp(fb[quiet])))
    emit("power_mw", 1e3 * float(env_vdd(env) * np.mean(isup[quiet])))
    window = t >= 20e-6
    amplitude, peaking = pulse_peak(t[window], vdiff[window], t_pulse)
    emit("peak_mv", 1e3 * amplitude)
    emit("peaking_ns", 1e9 * peaking)


def env_vdd(env):
    return float(env["SIGNOFF_VDD"])


def enc():
    env, folder = prepare()
    noise = folder / "noise.txt"
    pulse = folder / "pulse.txt"
    charge = 1e-15
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"]) + chain.force() + [
        "noise v(outp,outn) idet dec 20 1k 2g",
        "setplot noise1",
        f"wrdata {noise.name} onoise_spectrum",
        f"alter @idet[pulse] = [ 0 {charge / 2e-9:g} 100n 0.2n 0.2n 1.8n 1 ]",
        "tran 0.05n 400n",
        "let vdiff = v(outp) - v(outn)",
        f"wrdata {pulse.name} vdiff",
    ]
    figures, text = run(chain.deck(env, control), folder, "enc")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    chain.check_trim(figures)
    freq, (density,) = read_wrdata(noise, 1)
    rms = integrated_noise(freq, density)
    t, (vdiff,) = read_wrdata(pulse, 1)
    amplitude, _ = pulse_peak(t, vdiff, 100e-9)
    emit("noise_uv", 1e6 * rms)
    emit("gain_uv_per_e", 1e6 * amplitude / (charge / ELECTRON))
    emit("enc_e", enc_electrons(rms, amplitude / (charge / ELECTRON)))


def linearity():
    env, folder = prepare()
    charges = [1, 2, 4, 6, 8, 10, 12]
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"]) + chain.force()
    for q in charges:
        control += [f"alter @idet[pulse] = [ 0 {q * 1e-15 / 2e-9:g} 100n 0.2n 0.2n 1.8n 1 ]",
                    "tran 0.05n 400n", "let vdiff = v(outp) - v(outn)",
                    f"wrdata pulse_{q}fc.txt vdiff"]
    figures, text = run(chain.deck(env, control), folder, "linearity")
    check_temperatures(text, env["SIGNOFF_TEMP"])
    chain.check_trim(figures)
    peaks = []
    for q in charges:
        t, (vdiff,) = read_wrdata(folder / f"pulse_{q}fc.txt", 1)
        peaks.append(pulse_peak(t, vdiff, 100e-9)[0])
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
