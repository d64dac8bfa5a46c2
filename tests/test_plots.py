"""Datasheet plot script tests."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"


def plots(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True, text=True)


def test_plots_fail_without_runs(tmp_path):
    done = plots(tmp_path)
    assert done.returncode != 0
    assert "no locked run at tt" in done.stderr


def test_plots_fail_on_a_run_without_its_table(tmp_path):
    for corner in ("tt", "slow_cold", "fast_hot"):
        folder = tmp_path / "build" / "datasheet" / "spec" / "locked" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("f3db_mhz = 39.3\n")
    done = plots(tmp_path)
    assert done.returncode != 0
    assert "shaper_ac.txt" in done.stderr
