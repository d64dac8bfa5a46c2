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


# width at half peak
def load_plots():
    import importlib.util
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_width_at_half_known_answer():
    width_at_half = load_plots().width_at_half
    import numpy as np
    t = np.linspace(0, 100e-9, 10001)
    rise = np.clip(t / 20e-9, 0, None)
    fall = np.clip((80e-9 - t) / 60e-9, 0, None)
    v = np.minimum(rise, fall)
    assert abs(width_at_half(t, v) - 40e-9) < 1e-11
    assert abs(width_at_half(t, 2 * v) - 40e-9) < 1e-11


def test_width_at_half_catches_doubled_time():
    width_at_half = load_plots().width_at_half
    import numpy as np
    t = np.linspace(0, 200e-9, 20001)
    v = np.minimum(np.clip(t / 40e-9, 0, None), np.clip((160e-9 - t) / 120e-9, 0, None))
    assert abs(width_at_half(t, v) - 80e-9) < 1e-11


def test_width_at_half_refuses_truncated_pulse():
    width_at_half = load_plots().width_at_half
    import numpy as np
    from measure.extract import MeasureError
    import pytest
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError):
        width_at_half(t, np.clip(t / 20e-9, 0, 1))


def test_width_at_half_refuses_garbled_pulse():
    width_at_half = load_plots().width_at_half
    import numpy as np
    from measure.extract import MeasureError
    import pytest
    t = np.linspace(0, 100e-9, 1001)
    v = np.minimum(np.clip(t / 20e-9, 0, None), np.clip((80e-9 - t) / 60e-9, 0, None))
    v[300] = np.nan
    with pytest.raises(MeasureError):
        width_at_half(t, v)
