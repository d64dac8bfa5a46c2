"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from .extract import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = ("error", "timestep too small", "singular matrix", "no convergence", "failed")


def environment():
    """Corner, header and netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasureError("not run by signoff, missing " + " ".join(missing))
    env = {n: os.environ[n] for n in names}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise MeasureError(f"{key} names no file: {env[key]}")
    return env


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compact models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in models:
        if not (osdi / name).is_file():
            raise MeasureError(f"kit model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name, timeout=3000):
    """Run one deck in batch mode and return its figures and log text."""
    folder = Path(folder)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running {deck.name} in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{deck.name} ran past {timeout} s") from error
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise MeasureError(f"{deck.name} exited with {done.returncode}, see {log}")
    for line in text.splitlines():
        low = line.lower()
        if any(word in low for word in FATAL) and "warning" not in low:
            raise MeasureError(f"{deck.name}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, text
