"""Datasheet plots and figures."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.benches import PULSE_AT  # noqa: E402
from measure.extract import MeasureError, corner_at, group_delay, pulse_peak  # noqa: E402
from measure.ngspice import FIGURE  # noqa: E402
from measure.table import read_complex, read_wrdata  # noqa: E402

RUNS = Path("build/datasheet")
MODEL_RUNS = Path("build/model")
RECORDS = Path("build/records")
OUT = Path("doc/plots")
CORNERS = ("tt", "slow_cold", "fast_hot")
CHARGES = (1, 2, 4, 6, 8, 10, 12)
BAND_POINTS = 9
TRIM_POINT_MV = 200.0
CHAIN = "master_int and biquad1 extracted, other blocks schematic"
DPI = 80

# ideal chain for the pulse comparison: the CSA's design decay and the detector's 2 ns pulse
CSA_DECAY = 50e-9
CHARGE_TIME = 2e-9


def run_folder(bench, corner):
    folder = RUNS / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        sys.exit(f"no {bench} run at {corner} in {RUNS}; run make datasheet-runs first")
    return folder


def figures(bench, corner, names):
    """Figures that a run printed, refused when one of `names` is missing."""
    found = {}
    for line in (run_folder(bench, corner) / "command.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        sys.exit(f"{bench} at {corner} printed no " + " ".join(missing))
    return found


def band_sweep(corner):
    names = [f"band_{k}_{q}" for k in range(BAND_POINTS) for q in ("fb_mv", "f3db_mhz")]
    found = figures("main", corner, names)
    fb = np.array([found[f"band_{k}_fb_mv"] for k in range(BAND_POINTS)])
    f3db = np.array([found[f"band_{k}_f3db_mhz"] for k in range(BAND_POINTS)])
    order = np.argsort(fb)
    return fb[order], f3db[order]


def model_table(folder, name, columns):
    """A table that a model run or record wrote, refused when missing or of the wrong width."""
    path = folder / name
    if not path.is_file():
        sys.exit(f"no {name} in {folder}; run make model-runs and the model records first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2:
        sys.exit(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {columns} columns")
    return data


def read(reader, path, *args):
    try:
        return reader(path, *args)
    except MeasureError as error:
        sys.exit(str(error))


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=DPI)
    plt.close(fig)


def locked_response():
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for corner in CORNERS:
        freq, h = read(read_complex, run_folder("locked", corner) / "shaper_ac.txt")
        line, = top.semilogx(freq, 20 * np.log10(np.abs(h) / np.abs(h[0])), label=corner)
        bottom.semilogx(freq, 1e9 * group_delay(freq, h), label=corner)
        model = model_table(MODEL_RUNS / "spec" / "model" / corner, "model_response.txt", 3)
        hm = model[:, 1] + 1j * model[:, 2]
        top.semilogx(model[:, 0], 20 * np.log10(np.abs(hm) / np.abs(hm[0])), "--", color=line.get_color(), lw=0.8)
    top.axhline(-3, color="grey", lw=0.5)
    top.axvline(40e6, color="grey", lw=0.5)
    top.set_ylim(-40, 3)
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=8)
    bottom.axvline(40e6, color="grey", lw=0.5)
    bottom.set_ylim(0, 14)
    bottom.set_ylabel("group delay (ns)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e6, 5e8)
    fig.suptitle(f"locked shaper at each corner (locked), model dashed\n{CHAIN}", fontsize=9)
    save(fig, "locked_response.png")


def pulses():
    fig, axis = plt.subplots(figsize=(5, 3.5))
    for charge in CHARGES:
        t, (vdiff,) = read(read_wrdata, run_folder("linearity", "tt") / f"pulse_{charge}fc.txt", 1)
        baseline = np.mean(vdiff[t < PULSE_AT])
        axis.plot(1e9 * (t - PULSE_AT), 1e3 * (vdiff - baseline), label=f"{charge} fC")
    axis.set_xlabel("time after the charge pulse (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.legend(fontsize=7, ncol=2)
    fig.suptitle(f"shaped pulse, tt (linearity)\n{CHAIN}", fontsize=9)
    save(fig, "pulses_tt.png")


def tuning_range():
    fig, axis = plt.subplots(figsize=(5, 3.5))
    axis.axhspan(37.6, 42.4, color="0.9")
    axis.axvline(TRIM_POINT_MV, color="grey", lw=0.5)
    for corner in CORNERS:
        fb, f3db = band_sweep(corner)
        line, = axis.plot(fb, f3db, marker=".", label=corner)
        lock = figures("locked", corner, ["well_fb_mv", "f3db_mhz"])
        axis.plot(lock["well_fb_mv"], lock["f3db_mhz"], "o", mfc="none", color=line.get_color())
    axis.set_xlabel("well forward bias (mV)")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.legend(fontsize=8)
    fig.suptitle(f"forced well bias at the trim code (main), circles locked\n{CHAIN}", fontsize=9)
    save(fig, "tuning_range.png")


def lock_and_pulse():
    t, (fb, vdiff, _) = read(read_wrdata, run_folder("main", "tt") / "lock_wave.txt", 3)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5))
    top.plot(1e6 * t, 1e3 * fb)
    top.set_xlabel("time (us)")
    top.set_ylabel("well forward bias (mV)")
    window = (t > 20.9e-6) & (t < 21.2e-6)
    bottom.plot(1e9 * (t[window] - 21e-6), 1e3 * vdiff[window])
    bottom.set_xlabel("time after 12 fC pulse (ns)")
    bottom.set_ylabel("outp - outn (mV)")
    fig.suptitle(f"lock and 12 fC pulse, tt (main)\n{CHAIN}", fontsize=9)
    save(fig, "lock_and_pulse.png")


def gm_well_bias():
    fig, axis = plt.subplots(figsize=(5, 3.5))
    axis.axvline(TRIM_POINT_MV, color="grey", lw=0.5)
    for corner in CORNERS:
        data = model_table(MODEL_RUNS / "spec" / "model" / corner, "tuning_curve.txt", 5)
        axis.plot(1e3 * data[:, 0], data[:, 1], marker=".", label=corner)
    axis.set_xlabel("well forward bias (mV)")
    axis.set_ylabel("unit gm (uS)")
    axis.legend(fontsize=8)
    fig.suptitle(f"unit gm at the corner temperature (model)\n{CHAIN}", fontsize=9)
    save(fig, "gm_well_bias.png")


def model_temperature():
    fig, axis = plt.subplots(figsize=(5, 3.5))
    axis.axhspan(37.6, 42.4, color="0.9")
    for corner in CORNERS:
        data = model_table(RECORDS / "temperature" / corner, "temperature_record.txt", 7)
        line, = axis.plot(data[:, 0], data[:, 6], marker="o", label=f"{corner}, locked")
        axis.fill_between(data[:, 0], data[:, 3], data[:, 5], color=line.get_color(), alpha=0.12)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.legend(fontsize=8)
    fig.suptitle(f"locked corner and 0 to 0.4 V well range (model)\n{CHAIN}", fontsize=9)
    save(fig, "model_temperature.png")


def model_linearity():
    fig, axis = plt.subplots(figsize=(5, 3.5))
    for corner in CORNERS:
        data = model_table(RECORDS / "linearity" / corner, "linearity_curve.txt", 2)
        row = data[:, 0] >= 1
        slope, offset = np.polyfit(data[row, 0], data[row, 1], 1)
        full_scale = slope * 12 + offset
        axis.plot(data[:, 0], 100 * (data[:, 1] - slope * data[:, 0] - offset) / full_scale, marker=".",
                  label=corner)
    axis.axhspan(-2, 2, color="0.9")
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("peak less line (% of full scale)")
    axis.legend(fontsize=8)
    fig.suptitle(f"peak linearity, large-signal model\n{CHAIN}", fontsize=9)
    save(fig, "model_linearity.png")


def width_at_half(t, v):
    """Time between the half-peak crossings of a positive pulse."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("pulse must be finite samples on a rising time axis")
    k = int(np.argmax(v))
    half = v[k] / 2
    rise = np.nonzero(v[:k] < half)[0]
    fall = np.nonzero(v[k:] < half)[0]
    if rise.size == 0 or fall.size == 0:
        raise MeasureError("pulse does not cross half its peak on both sides")
    i, j = rise[-1], k + fall[0]
    t_rise = np.interp(half, [v[i], v[i + 1]], [t[i], t[i + 1]])
    t_fall = np.interp(half, [v[j], v[j - 1]], [t[j], t[j - 1]])
    return t_fall - t_rise


def bessel_pulse():
    """12 fC pulse of the chain against an ideal fourth-order Bessel shaper of the same corner."""
    from scipy import signal

    t, (vdiff,) = read(read_wrdata, run_folder("linearity", "tt") / "pulse_12fc.txt", 1)
    corner = figures("locked", "tt", ["f3db_mhz"])["f3db_mhz"] * 1e6
    built = vdiff - np.mean(vdiff[t < PULSE_AT])
    built_peak, built_time = pulse_peak(t, vdiff, PULSE_AT)

    # draw the ideal chain on a uniform grid
    grid = np.arange(-10e-9, t[-1] - PULSE_AT, 0.05e-9)
    current = ((grid >= 0) & (grid < CHARGE_TIME)).astype(float)
    b, a = signal.bessel(4, 2 * np.pi * corner, analog=True, norm="mag")
    _, ideal, _ = signal.lsim((b, np.polymul(a, [1.0, 1.0 / CSA_DECAY])), current, grid - grid[0])
    ideal_peak, ideal_time = pulse_peak(grid, ideal, 0.0)
    ideal = ideal * built_peak / ideal_peak

    after = t >= PULSE_AT
    built_width = width_at_half(t[after], built[after])
    ideal_width = width_at_half(grid[grid >= 0], ideal[grid >= 0])
    print(f"tt at {corner / 1e6:.2f} MHz: peak at {1e9 * built_time:.1f} ns against {1e9 * ideal_time:.1f} ns, "
          f"width at half peak {1e9 * built_width:.1f} ns against {1e9 * ideal_width:.1f} ns", flush=True)

    fig, axis = plt.subplots(figsize=(5, 3.5))
    axis.plot(1e9 * (t[after] - PULSE_AT), 1e3 * built[after], label="as built (linearity, 12 fC)")
    axis.plot(1e9 * grid, 1e3 * ideal, "--", label=f"ideal Bessel, {corner / 1e6:.1f} MHz")
    axis.set_xlabel("time after the charge pulse (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_xlim(0, 120)
    axis.legend(fontsize=7)
    fig.suptitle(f"12 fC pulse against an ideal Bessel shaper, tt, same peak\n{CHAIN}", fontsize=9)
    save(fig, "bessel_pulse_tt.png")


def untuned_corners():
    """Print the tuning range and the -3 dB frequency at the trim point, interpolated in main's forced sweep."""
    for corner in CORNERS:
        fb, f3db = band_sweep(corner)
        try:
            before = corner_at(TRIM_POINT_MV, fb, f3db)
        except MeasureError as error:
            sys.exit(f"main at {corner}: {error}")
        after = figures("locked", corner, ["f3db_mhz"])["f3db_mhz"]
        print(f"{corner}: {f3db[0]:.2f} MHz at {fb[0]:.0f} mV, {before:.2f} at {TRIM_POINT_MV:.0f} mV, "
              f"{f3db[-1]:.2f} at {fb[-1]:.0f} mV, {after:.2f} locked")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    for step in (locked_response, pulses, bessel_pulse, tuning_range, lock_and_pulse, gm_well_bias,
                 model_temperature, model_linearity):
        print(f"plotting {step.__name__}", flush=True)
        step()
    print("corner before and after tuning", flush=True)
    untuned_corners()
