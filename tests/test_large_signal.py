"""Large-signal model tests on linear and compressed tables."""

import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from measure.extract import MeasureError, nonlinearity, pulse_peak
from model.large_signal import (INPUT_TABLE, UNIT_TABLE, cross_term, csa_output, peaks, read_curves,
                                read_grid)

CASES = Path(__file__).parent / "cases"
GM = 200e-6
GOUT = 20e-6
CF = 50e-15
TAU = 50e-9
CHARGES = np.array([1, 2, 4, 6, 8, 10, 12]) * 1e-15
GRID = np.arange(-1.0, 1.0001, 0.025)


def linear(gm, gout=0.0):
    return GRID, GRID, gm * GRID[:, None] - gout * GRID[None, :]


def compressed(gm, swing, gout=0.0):
    return GRID, GRID, gm * swing * np.tanh(GRID[:, None] / swing) - gout * GRID[None, :]


# node capacitances per side near the tt code
NODE_FF = {"node1": 803.8, "node2": 881.7, "node3": 493.6, "node4": 621.4}


def capacitances(scale=1.0):
    return {name: scale * 1e-15 * c for name, c in NODE_FF.items()}


def reference(caps, gin, gm=GM, gout=GOUT, drive=None, charge=12e-15, t_stop=250e-9):
    """Shaper output from the node equations written out by hand, through lsim.

    drive maps the CSA output to gm_input's current, linear unless given.
    """
    c1, c2, c3, c4 = (caps[n] for n in ("node1", "node2", "node3", "node4"))
    a = np.array([
        [-2 * gout / c1, -gm / c1, 0, 0],
        [gm / c2, -(2 * gm + 3 * gout) / c2, 0, 0],
        [0, gm / c3, -2 * gout / c3, -gm / c3],
        [0, 0, gm / c4, -(gm + 2 * gout) / c4],
    ])
    b = np.array([[1 / c1], [0], [0], [0]])
    system = signal.StateSpace(a, b, np.array([[0, 0, 0, 1.0]]), np.zeros((1, 1)))
    t = np.arange(-5e-9, t_stop, 0.01e-9)

    # CSA as a one-pole integrator of a 2 ns rectangle of current
    step = np.where((t > 0) & (t < 2e-9), charge / 2e-9, 0.0)
    csa = signal.lsim(([1 / CF], [1, 1 / TAU]), step, t - t[0])[1]
    current = gin * csa if drive is None else drive(csa)
    return t, signal.lsim(system, current, t - t[0])[1]


def reference_peaks(caps, gin, **options):
    return np.array([pulse_peak(*reference(caps, gin, charge=q, **options), 0.0)[0] for q in CHARGES])


def curves(unit, gm_input):
    return {"unit": unit, "input": gm_input}


# CSA output
def test_csa_output_level_and_decay():
    print("CSA step level and decay")
    t = np.array([-1e-9, 2e-9, 2e-9 + TAU])
    u = csa_output(t, 12e-15, CF, TAU)
    assert u[0] == 0.0
    assert u[1] == pytest.approx(0.24, rel=0.03)
    assert u[2] / u[1] == pytest.approx(np.exp(-1), rel=1e-6)


# cross term
def test_cross_term_known_answer():
    print("cross term of a product table")
    separable = GM * GRID[:, None] - GOUT * GRID[None, :] + 1e-5 * GRID[:, None] ** 3
    assert cross_term(GRID, GRID, separable) == pytest.approx(0.0, abs=1e-9)
    product = separable + 40e-6 * GRID[:, None] * GRID[None, :]
    expected = 100 * 40e-6 * 0.25 / abs(GM * 0.5 + 1e-5 * 0.125)
    assert cross_term(GRID, GRID, product) == pytest.approx(expected, rel=1e-6)
    assert cross_term(GRID, GRID, -product) == pytest.approx(expected, rel=1e-6)


# ideal linear Gm-C
def test_linear_peaks_match_hand_network():
    print("linear tables against the hand-written network")
    caps = capacitances()
    model = peaks(curves(linear(GM, GOUT), linear(1.6 * GM, GOUT)), caps, CHARGES, CF, TAU)
    expected = reference_peaks(caps, 1.6 * GM)
    assert model == pytest.approx(expected, rel=2e-3)
    assert nonlinearity(CHARGES, model) < 0.01


def test_linear_peaks_catch_doubled_capacitance_and_gm():
    print("doubled capacitance and doubled unit gm")
    caps = capacitances()
    model = peaks(curves(linear(GM, GOUT), linear(1.6 * GM, GOUT)), caps, CHARGES[-1:], CF, TAU)[0]
    slow = reference_peaks(capacitances(2.0), 1.6 * GM)[-1]
    strong = reference_peaks(caps, 1.6 * GM, gm=2 * GM)[-1]
    assert abs(slow / model - 1) > 0.1
    assert abs(strong / model - 1) > 0.1
    doubled = peaks(curves(linear(GM, GOUT), linear(1.6 * GM, GOUT)), capacitances(2.0), CHARGES[-1:], CF, TAU)[0]
    assert doubled == pytest.approx(slow, rel=2e-3)


def test_linear_peaks_follow_node_order():
    print("node capacitances swapped between biquads")
    caps = capacitances()
    swapped = dict(caps, node1=caps["node3"], node3=caps["node1"])
    model = peaks(curves(linear(GM, GOUT), linear(1.6 * GM, GOUT)), swapped, CHARGES[-1:], CF, TAU)[0]
    assert model == pytest.approx(reference_peaks(swapped, 1.6 * GM)[-1], rel=2e-3)
    assert abs(model / reference_peaks(caps, 1.6 * GM)[-1] - 1) > 0.01


def test_inverted_input_gives_negative_pulse():
    print("inverted gm_input")
    caps = capacitances()
    model = peaks(curves(linear(GM, GOUT), linear(-1.6 * GM, GOUT)), caps, CHARGES[-1:], CF, TAU)[0]
    assert model < 0
    assert model == pytest.approx(-reference_peaks(caps, 1.6 * GM)[-1], rel=2e-3)


def test_output_conductance_sign():
    print("output conductance of the wrong sign")
    caps = capacitances()
    model = peaks(curves(linear(GM, GOUT), linear(1.6 * GM, GOUT)), caps, CHARGES[-1:], CF, TAU)[0]
    flipped = reference_peaks(caps, 1.6 * GM, gout=-GOUT)[-1]
    assert abs(flipped / model - 1) > 0.05


def test_missing_capacitance_fails():
    caps = capacitances()
    del caps["node4"]
    with pytest.raises(MeasureError):
        peaks(curves(linear(GM), linear(GM)), caps, CHARGES[-1:], CF, TAU)


def test_table_overrun_fails():
    print("node swing past the table")
    narrow = np.arange(-0.1, 0.1001, 0.025)
    unit = (narrow, narrow, GM * narrow[:, None] + 0 * narrow[None, :])
    with pytest.raises(MeasureError):
        peaks(curves(unit, linear(1.6 * GM)), capacitances(), CHARGES[-1:], CF, TAU)


# compressed input
def test_tanh_input_gives_known_compression():
    print("tanh-compressed gm_input against the hand-written network")
    caps = capacitances()
    swing = 0.5
    model = peaks(curves(linear(GM, GOUT), compressed(1.6 * GM, swing, GOUT)), caps, CHARGES, CF, TAU)
    expected = reference_peaks(caps, 1.6 * GM, drive=lambda u: 1.6 * GM * swing * np.tanh(u / swing))
    assert model == pytest.approx(expected, rel=2e-3)

    # compression bends the top of the curve below its line
    inl = nonlinearity(CHARGES, model)
    assert inl == pytest.approx(nonlinearity(CHARGES, expected), abs=0.05)
    assert 1.0 < inl < 5.0
    slope, offset = np.polyfit(CHARGES, model, 1)
    residual = model - (slope * CHARGES + offset)
    assert residual[-1] < 0 and residual[3] > 0


def test_tanh_unit_compresses():
    print("tanh-compressed unit")
    caps = capacitances()
    model = peaks(curves(compressed(GM, 0.3, GOUT), linear(1.6 * GM, GOUT)), caps, CHARGES, CF, TAU)
    gain = model / CHARGES
    assert gain[-1] < gain[0] * 0.99


# curve files
def test_read_curves_grid_order(tmp_path):
    print("grid rebuilt from an ngspice-ordered table")
    inputs = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    outputs = np.array([-0.3, -0.1, 0.1, 0.3])
    lines = []
    for vout in outputs:
        for vin in inputs:
            current = 1e-4 * vin - 1e-5 * vout
            lines.append(f"{vin:.6e} {vin:.6e} {vin:.6e} {vout:.6e} {vin:.6e} {current:.6e}")
    text = "\n".join(lines) + "\n"
    (tmp_path / UNIT_TABLE).write_text(text)
    (tmp_path / INPUT_TABLE).write_text(text)
    tables = read_curves(tmp_path)
    grid_in, grid_out, current = tables["unit"]
    assert grid_in == pytest.approx(inputs)
    assert grid_out == pytest.approx(outputs)
    assert current[4, 0] == pytest.approx(1e-4 * 0.2 + 1e-5 * 0.3)
    assert current[0, 3] == pytest.approx(-1e-4 * 0.2 - 1e-5 * 0.3)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_curves(tmp_path)


@pytest.mark.parametrize("case", ["large_signal_empty.txt", "large_signal_garbled.txt",
                                  "large_signal_short.txt", "large_signal_repeat.txt",
                                  "large_signal_columns.txt"])
def test_bad_curves_fail(tmp_path, case):
    print(f"refusing {case}")
    shutil.copy(CASES / case, tmp_path / UNIT_TABLE)
    shutil.copy(CASES / case, tmp_path / INPUT_TABLE)
    with pytest.raises(MeasureError):
        read_curves(tmp_path)
    with pytest.raises(MeasureError):
        read_grid(CASES / case)


def test_clean_case_reads():
    print("the clean grid that the bad cases are cut from")
    inputs, outputs, current = read_grid(CASES / "large_signal_grid.txt")
    assert inputs == pytest.approx([-0.1, 0.0, 0.1, 0.2])
    assert outputs == pytest.approx([-0.2, 0.0, 0.2, 0.4])
    assert current[3, 0] == pytest.approx(2e-4 * 0.2 + 2e-5 * 0.2)
