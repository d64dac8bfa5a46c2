"""Command benches of the whole circuit: locked, main, enc and linearity."""

import os
import sys
from pathlib import Path

import numpy as np

from . import chain
from .extract import (MeasureError, acquire_time, f3db, group_delay, group_delay_deviation, integrated_noise,
                      lock_time, noise_shares, nonlinearity, pulse_peak, tail_fraction, unity_gain, enc_electrons)
from .ngspice import environment, run
from .table import read_complex, read_raw, read_wrdata

ELECTRON = 1.602176634e-19
TARGET_HZ = 40e6
BAND = 0.06

# the shaper's corner over its master's unity-gain frequency, by design
TRACKING_RATIO = TARGET_HZ / chain.REFERENCE_HZ

# single pulses after the forced operating point
PULSE_AT = 30e-9
PULSE_STOP = 160e-9
PULSE_PRINT = 0.2e-9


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


def power_record():
    """True when POWER_BY_BLOCK asks the locked bench for the power record."""
    value = os.environ.get("POWER_BY_BLOCK", "0")
    if value not in ("0", "1"):
        raise MeasureError(f"POWER_BY_BLOCK is neither 0 nor 1: {value!r}")
    if value == "1":
        print("recorded run with the current probes of the power record", flush=True)
    return value == "1"


# supply currents, averaged over the last 2 us of the lock
POWER_FROM = chain.T_SETTLED - 2e-6
RAIL_BLOCKS = ("bias", "csa", "dummy", "shaper", "tuning")
WELL_PROBE = ("tuning", "xwell", "vwell")


def power_probes():
    """Control lines that average each supply probe's current and the supply's over the locked window."""
    window = f"from={POWER_FROM:g} to={chain.T_SETTLED:g}"
    lines = ["let isup = -i(vsup)", f"meas tran i_supply avg isup {window}", 'echo "i_supply = $&i_supply"']
    for level, instances in chain.PROBES.items():
        for instance, nets in instances.items():
            for net in nets:
                if (level, instance, net) == WELL_PROBE:
                    continue
                name = f"i_{instance[1:]}_{net}"
                lines.append(f"let {name}_wave = {chain.probe_current(level, instance, net)}")
                lines.append(f"meas tran {name} avg {name}_wave {window}")
                lines.append(f'echo "{name} = $&{name}"')
    lines += ["let i_reference = @iib[dc]", 'echo "i_reference = $&i_reference"']
    return lines


def well_probe():
    """Control lines that print the well current at the forced operating point.

    It is read at DC because the well still drifts by a fraction of a mV at
    the end of the lock, and that moves enough charge through the well's
    capacitance to hide a current of picoamperes in the transient.
    """
    return [f"let i_well = {chain.probe_current(*WELL_PROBE)}", 'echo "i_well = $&i_well"']


def power_by_block(currents, vdd):
    """Power of each block drawn from vdda, in watts, from the probe currents in amperes.

    A block on the rail is charged vdda times its rail current, since the
    regulator passes that current from vdda. The regulator keeps what is left
    of its own vdda current, and the reference is the bias current that the
    bench sinks from vdda into ibias.
    """
    needed = ["regulator_vdda", "bias_vdda", "reference"] + [f"{b}_vreg" for b in RAIL_BLOCKS]
    missing = [n for n in needed if n not in currents]
    if missing:
        raise MeasureError("no current for " + " ".join(missing))
    try:
        values = {n: float(currents[n]) for n in needed}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"unreadable probe current: {error}") from error
    if not np.all(np.isfinite(list(values.values()))) or not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError("a probe current or the supply is not a finite positive number")
    negative = [n for n, v in values.items() if v < 0]
    if negative:
        raise MeasureError("negative supply current in " + " ".join(negative))
    rail = sum(values[f"{b}_vreg"] for b in RAIL_BLOCKS)
    if values["regulator_vdda"] < rail:
        raise MeasureError("the rail's blocks draw more than the regulator takes from vdda")
    power = {"regulator": vdd * (values["regulator_vdda"] - rail),
             "bias": vdd * (values["bias_vdda"] + values["bias_vreg"]),
             "reference": vdd * values["reference"]}
    for block in RAIL_BLOCKS[1:]:
        power[block] = vdd * values[f"{block}_vreg"]
    return power


def power_figures(figures, vdd, tolerance=0.01):
    """Power record in printed units, refused where the blocks miss the supply by more than `tolerance`."""
    currents = {key[2:]: value for key, value in figures.items() if key.startswith("i_")}
    if "supply" not in currents or "well" not in currents:
        raise MeasureError("the lock transient printed no supply or well current")
    power = power_by_block(currents, vdd)
    total = sum(power.values())
    supply = vdd * currents["supply"]
    if not abs(total - supply) <= tolerance * supply:
        raise MeasureError(f"blocks add up to {1e3 * total:.4g} mW against {1e3 * supply:.4g} mW at the supply")
    record = {f"power_{block}_uw": 1e6 * value for block, value in power.items()}
    record.update({"power_sum_mw": 1e3 * total, "power_supply_mw": 1e3 * supply,
                   "well_pa": 1e12 * currents["well"]})
    return record


def locked():
    env, folder = prepare()
    if trim_record():
        figures = trim_comparison(env, folder)
    else:
        figures = locked_figures(env, folder, probes=power_record())
    for name, value in figures.items():
        emit(name, value)


def trim_record():
    """True when LOCKED_TRIM_RECORD asks the locked bench for the trim comparison record."""
    value = os.environ.get("LOCKED_TRIM_RECORD", "0")
    if value not in ("0", "1"):
        raise MeasureError(f"LOCKED_TRIM_RECORD is neither 0 nor 1: {value!r}")
    if value == "1":
        print("recorded run comparing the AC and transient trim searches", flush=True)
    return value == "1"


def trim_comparison(env, folder):
    """Codes of the AC and the transient trim search on one die, without the lock."""
    control = chain.trim_search("ac") + chain.trim_search("transient", label="transient")
    figures, text = run(chain.deck(env, control), folder, "trim")
    if 27.0 not in chain.temperatures_in_log(text):
        raise MeasureError("the trim searches did not run at 27 C")
    code, sweep_ac = chain.check_trim(figures, text)
    code_transient, sweep_transient = chain.check_trim(figures, text, "transient")
    return {"code": code, "code_transient": code_transient, "code_differs": float(code != code_transient),
            "ugf_ac_mhz": sweep_ac[code] / 1e6, "ugf_transient_mhz": sweep_transient[code_transient] / 1e6}


def tracking(corner, master_unity):
    """Shaper corner against eight times its master's unity-gain frequency, in percent."""
    if not (np.isfinite(corner) and np.isfinite(master_unity)) or corner <= 0 or master_unity <= 0:
        raise MeasureError("corner and master frequency must be finite and positive")
    return 100.0 * (corner / (TRACKING_RATIO * master_unity) - 1.0)


def locked_figures(env, folder, table_name="shaper_ac.txt", deck_name="locked", probes=False):
    """Trim, lock and the locked shaper's AC figures, in the order printed."""
    table = folder / table_name
    master_table = folder / "master_ac.txt"
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"], chain.T_SETTLED)
    if probes:
        control += power_probes()
    control += chain.force() + (well_probe() if probes else []) + [
        f"let master_dc = {chain.MASTER_OUT_DC}",
        'echo "master_dc = $&master_dc"',
    ] + chain.master_ac(master_table.name) + chain.shaper_ac(table.name)
    figures, text = run(chain.deck(env, control, probes=probes, **record_options()), folder, deck_name)
    check_temperatures(text, env["SIGNOFF_TEMP"])
    code, _ = chain.check_trim(figures, text)
    drift = chain.check_settled(figures)
    corner, deviation, delay = ac_figures(table)
    master_unity = unity_gain(*read_complex(master_table))
    if "master_dc" not in figures:
        raise MeasureError("the master's DC output was not printed")
    master = figures["master_dc"]
    result = {"code": code, "well_fb_mv": 1e3 * figures["well_fb_v"], "well_drift_mv": 1e3 * drift,
              "f3db_mhz": corner / 1e6, "gd_dev_pct": deviation, "gd_dc_ns": delay * 1e9,
              "master_dc_mv": 1e3 * abs(master), "master_unity_mhz": master_unity / 1e6,
              "tracking_pct": tracking(corner, master_unity)}
    if probes:
        result.update(power_figures(figures, env_vdd(env)))
    return result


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
    control = chain.trim_search() + chain.lock(env["SIGNOFF_TEMP"]) + [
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
    emit("tail_pct", 100.0 * tail_fraction(t[late], vdiff[late], t_pulse))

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
        f"tran {PULSE_PRINT:g} {PULSE_STOP:g}",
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
                    f"tran {PULSE_PRINT:g} {PULSE_STOP:g}", "let vdiff = v(outp) - v(outn)",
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
