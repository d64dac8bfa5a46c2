"""Datasheet plots from the locked and main bench runs at tt."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.extract import group_delay  # noqa: E402
from measure.table import read_complex, read_wrdata  # noqa: E402

BUILD = Path("build/signoff")
OUT = Path("doc/plots")


def run_folder(bench, corner="tt"):
    folders = sorted(BUILD.glob(f"linphaseshaper*/spec/{bench}/{corner}"))
    if not folders:
        sys.exit(f"no run of bench {bench} at {corner}; run make sim BENCH={bench} first")
    return folders[-1]


def shaper_response():
    freq, h = read_complex(run_folder("locked") / "shaper_ac.txt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(h) / np.abs(h[0])))
    top.axhline(-3, color="grey", lw=0.5)
    top.axvline(40e6, color="grey", lw=0.5)
    top.set_ylim(-40, 3)
    top.set_ylabel("gain (dB)")
    bottom.semilogx(freq, 1e9 * group_delay(freq, h))
    bottom.set_ylabel("group delay (ns)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e5, 1e9)
    fig.suptitle("locked shaper, tt, schematic")
    fig.tight_layout()
    fig.savefig(OUT / "shaper_response.png", dpi=80)


def lock_and_pulse():
    t, (fb, vdiff, _) = read_wrdata(run_folder("main") / "lock_wave.txt", 3)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5))
    top.plot(1e6 * t, 1e3 * fb)
    top.set_xlabel("time (us)")
    top.set_ylabel("well forward bias (mV)")
    window = (t > 20.9e-6) & (t < 21.2e-6)
    bottom.plot(1e9 * (t[window] - 21e-6), 1e3 * vdiff[window])
    bottom.set_xlabel("time after 12 fC pulse (ns)")
    bottom.set_ylabel("outp - outn (mV)")
    fig.suptitle("lock and 12 fC pulse, tt, schematic")
    fig.tight_layout()
    fig.savefig(OUT / "lock_and_pulse.png", dpi=80)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    print("plotting shaper response")
    shaper_response()
    print("plotting lock and pulse")
    lock_and_pulse()
