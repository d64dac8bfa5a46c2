"""Model records at every corner of a model run."""

import os
import re
import subprocess
import sys
from pathlib import Path

RECORDS = ("temperature", "linearity")
TEMP = re.compile(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)
VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)


def corner_setting(folder):
    """Environment of one corner, from the header and cells that the model bench was given there."""
    header, cells = folder / "header.spice", folder / "cells.spice"
    if not header.is_file() or not cells.is_file():
        raise ValueError(f"{folder} holds no header.spice and cells.spice of a model run")
    text = header.read_text()
    temp, vdd = TEMP.findall(text), VDD.findall(text)
    if len(temp) != 1 or len(vdd) != 1:
        raise ValueError(f"{header} does not give exactly one temperature and one supply")
    return {"SIGNOFF_CORNER": folder.name, "SIGNOFF_TEMP": temp[0], "SIGNOFF_VDD": vdd[0],
            "SIGNOFF_HEADER": str(header.resolve()), "SIGNOFF_NETLIST": str(cells.resolve())}


def main(record, runs, out):
    corners = sorted(p for p in (Path(runs) / "spec" / "model").glob("*") if p.is_dir())
    if not corners:
        sys.exit(f"no model run under {runs}; run make model-runs first")

    # start one record a corner
    jobs = []
    for folder in corners:
        try:
            setting = corner_setting(folder)
        except ValueError as error:
            sys.exit(str(error))
        target = Path(out) / folder.name
        target.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, MODEL_RECORD=record, SIGNOFF_DIR=str(target.resolve()), **setting)
        log = open(target / "record.log", "w")
        print(f"{record} record at {folder.name} into {target}", flush=True)
        jobs.append((folder.name, log, subprocess.Popen([sys.executable, "-m", "model.bench"], env=env,
                                                        stdout=log, stderr=subprocess.STDOUT)))

    # wait for every corner
    failed = []
    for name, log, job in jobs:
        if job.wait() != 0:
            failed.append(name)
        log.close()
        print(f"{name}: {'failed' if name in failed else 'done'}", flush=True)
    if failed:
        sys.exit(f"{record} record failed at {', '.join(failed)}; see record.log in {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in RECORDS:
        sys.exit("usage: python3 -m model.records temperature|linearity MODEL_RUNS OUT")
    main(*sys.argv[1:])
