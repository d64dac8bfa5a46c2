"""Large-signal shaper linearity."""

from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import root

from measure.benches import emit
from measure.chain import temperatures_in_log
from measure.extract import MeasureError, nonlinearity, pulse_peak
from measure.ngspice import run

ROW_CHARGES_FC = (1, 2, 4, 6, 8, 10, 12)
FINE_CHARGES_FC = tuple(0.5 * k for k in range(1, 25))
CF = 50e-15
TAU = 50e-9
RISE = 2e-9
NODES = ("node1", "node2", "node3", "node4")

UNIT_TABLE = "unit_curves.txt"
INPUT_TABLE = "input_curves.txt"
CURVE_TABLE = "linearity_curve.txt"

# sweep ranges in volts
# The unit's input and output are differential, gm_input's input is single-ended
# about the CSA's rest level.
UNIT_SWEEP = (-1.0, 1.0, 0.025)
INPUT_SWEEP = (-0.4, 0.5, 0.0125)
OUTPUT_SWEEP = (-1.0, 1.0, 0.025)

# shaper topology
# Each unit is (input node, input sign, output node). A unit drives its output
# node's own pair the right way round, and an inverted input is a crossed pair.
UNITS = (
    (1, +1, 2),
    (2, -1, 1),
    (2, -1, 2),
    (2, -1, 2),
    (2, +1, 3),
    (3, +1, 4),
    (4, -1, 3),
    (4, -1, 4),
)


def sweep_text(source, sweep):
    start, stop, step = sweep
    return f"{source} {start:g} {stop:g} {step:g}"


def curves_deck(env, well_fb_v, code):
    """Deck of the DC sweeps of the unit and of gm_input at the corner temperature.

    Every output is held at the trip point that a replica unit sets, as in the
    unit's own bench, and the CSA's rest level comes from an operating point of
    a CSA instance. The code names the run only, since no bank is in the deck.
    """
    if not 0.0 <= well_fb_v <= 0.45:
        raise MeasureError(f"well forward bias {well_fb_v} V is outside 0 to 0.45 V")
    return f"""large-signal curves of the shaper transconductors, code {code}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* rail and tuned well
vreg vreg 0 {{vref}}
vwell vwell 0 {{vref-{well_fb_v:.6g}}}

* replica unit sets the trip point
xtrip trip trip trip trip vreg vwell 0 gm_unit

* CSA at rest, detector capacitance on its input
xcsa det csa_out vreg 0 csa
cdet det 0 200f

* sweep sources
vdin din 0 dc 0
vdse dse 0 dc 0
vdout dout 0 dc 0
vlevel level 0 dc 0.6

* unit inputs about the trip point
binp inp 0 v=v(trip)+v(din)/2
binn inn 0 v=v(trip)-v(din)/2

* unit outputs held about the trip point, current out of the unit read by the 0 V sources
boutp houtp 0 v=v(trip)+v(dout)/2
voutp outp houtp dc 0
boutn houtn 0 v=v(trip)-v(dout)/2
voutn outn houtn dc 0
xunit inp inn outp outn vreg vwell 0 gm_unit

* gm_input driven single-ended about the CSA level
bsin sin 0 v=v(level)+v(dse)
bgoutp hgoutp 0 v=v(trip)+v(dout)/2
vgoutp goutp hgoutp dc 0
bgoutn hgoutn 0 v=v(trip)-v(dout)/2
vgoutn goutn hgoutn dc 0
xin sin level goutp goutn vreg vwell 0 gm_input

.control
set num_threads=1

* rest levels
op
let trip_v = v(trip)
let csa_dc_v = v(csa_out)
echo "trip_v = $&trip_v"
echo "csa_dc_v = $&csa_dc_v"
alter vlevel dc = $&csa_dc_v

* unit over input and output
save v(din) v(dse) v(dout) i(voutp) i(voutn) i(vgoutp) i(vgoutn)
dc {sweep_text('vdin', UNIT_SWEEP)} {sweep_text('vdout', OUTPUT_SWEEP)}
let vin = v(din)
let vout = v(dout)
let idiff = i(voutp) - i(voutn)
wrdata {UNIT_TABLE} vin vout idiff
destroy

* gm_input over input and output
dc {sweep_text('vdse', INPUT_SWEEP)} {sweep_text('vdout', OUTPUT_SWEEP)}
let vin = v(dse)
let vout = v(dout)
let idiff = i(vgoutp) - i(vgoutn)
wrdata {INPUT_TABLE} vin vout idiff
.endc
.end
"""


def read_grid(path):
    """Read one swept table into input grid, output grid and current[input, output]."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise MeasureError(f"{path}:{number}: expected 6 fields, got {len(fields)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or inf")
    vin, vout, current = data[:, 1], data[:, 3], data[:, 5]

    # rebuild the grid and refuse a gap or a repeat
    inputs = np.unique(np.round(vin, 6))
    outputs = np.unique(np.round(vout, 6))
    if inputs.size < 4 or outputs.size < 4:
        raise MeasureError(f"{path} spans fewer than 4 points on an axis")
    if inputs.size * outputs.size != data.shape[0]:
        raise MeasureError(f"{path} has {data.shape[0]} rows, not a full {inputs.size} by {outputs.size} grid")
    grid = np.full((inputs.size, outputs.size), np.nan)
    i = np.searchsorted(inputs, np.round(vin, 6))
    j = np.searchsorted(outputs, np.round(vout, 6))
    grid[i, j] = current
    if np.any(np.isnan(grid)):
        raise MeasureError(f"{path} repeats a point of its grid")
    return inputs, outputs, grid


def read_curves(folder):
    """Unit and gm_input tables of a run folder, as (inputs, outputs, current) each."""
    folder = Path(folder)
    return {"unit": read_grid(folder / UNIT_TABLE), "input": read_grid(folder / INPUT_TABLE)}


class Table:
    """Smooth interpolant of a current table, refusing points off the grid."""

    def __init__(self, name, inputs, outputs, current):
        self.name = name
        self.inputs = (inputs[0], inputs[-1])
        self.outputs = (outputs[0], outputs[-1])
        self.spline = RectBivariateSpline(inputs, outputs, current, kx=3, ky=3, s=0)

    def __call__(self, vin, vout):
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
        if (np.min(vin) < self.inputs[0] or np.max(vin) > self.inputs[1]
                or np.min(vout) < self.outputs[0] or np.max(vout) > self.outputs[1]):
            raise MeasureError(f"{self.name} driven off its table: input {np.min(vin):.3f} to "
                               f"{np.max(vin):.3f} V, output {np.min(vout):.3f} to {np.max(vout):.3f} V")
        return self.spline.ev(vin, vout)

    def slopes(self):
        """Transconductance and output conductance at the origin."""
        gm = float(self.spline.ev(0.0, 0.0, dx=1))
        gout = -float(self.spline.ev(0.0, 0.0, dy=1))
        return gm, gout


def cross_term(inputs, outputs, current, span=0.5):
    """Largest departure from the sum of the two 1-D curves through the origin.

    It is given in percent of the current at the span's input and zero output,
    over the square of the span.
    """
    i0 = int(np.argmin(np.abs(inputs)))
    j0 = int(np.argmin(np.abs(outputs)))
    cross = current - current[:, [j0]] - current[[i0], :] + current[i0, j0]
    inside = (np.abs(inputs)[:, None] <= span) & (np.abs(outputs)[None, :] <= span)
    reference = abs(current[int(np.argmin(np.abs(inputs - span))), j0])
    if reference == 0:
        raise MeasureError("the table carries no current at the span's input")
    return float(100 * np.max(np.abs(cross[inside])) / reference)


def csa_output(t, charge, cf, tau, rise=RISE):
    """CSA output step of a charge spread evenly over the rise time, one-pole decay."""
    t = np.asarray(t, dtype=float)
    level = charge / cf * tau / rise
    during = level * (1 - np.exp(-np.clip(t, 0, rise) / tau))
    after = level * (1 - np.exp(-rise / tau)) * np.exp(-np.clip(t - rise, 0, None) / tau)
    return np.where(t <= 0, 0.0, np.where(t < rise, during, after))


def network(curves, capacitances):
    """Right-hand side of the four-node differential network, given the CSA output."""
    unit = Table("unit", *curves["unit"])
    gm_input = Table("gm_input", *curves["input"])
    missing = [n for n in NODES if n not in capacitances]
    if missing:
        raise MeasureError("no capacitance for " + " ".join(missing))
    c = np.array([float(capacitances[n]) for n in NODES])
    if not np.all(c > 0):
        raise MeasureError("node capacitances must be positive")
    source = np.array([u[0] - 1 for u in UNITS])
    sign = np.array([float(u[1]) for u in UNITS])
    target = np.array([u[2] - 1 for u in UNITS])

    def rhs(v, u):
        current = np.zeros(4)
        np.add.at(current, target, unit(sign * v[source], v[target]))
        current[0] += gm_input(u, v[0])
        return current / c

    return rhs


def pulse(rhs, charge, cf, tau, t_stop=250e-9, step=0.05e-9):
    """Shaper output against time, starting from the network's rest point."""
    rest = root(lambda v: 1e-9 * rhs(v, 0.0), np.zeros(4), method="hybr", tol=1e-14).x
    drift = np.max(np.abs(rhs(rest, 0.0)))
    if drift > 1e-3:
        raise MeasureError(f"no rest point of the network, nodes still slew at {drift:.3g} V/s")
    t_eval = np.arange(-5e-9, t_stop, step)
    pre = t_eval < 0
    out = [np.full(np.count_nonzero(pre), rest[3])]

    # integrate the rise and the decay apart, so that no step straddles the kink
    state = rest
    for start, stop in ((0.0, RISE), (RISE, t_stop)):
        solution = solve_ivp(lambda t, v: rhs(v, float(csa_output(t, charge, cf, tau))), (start, stop), state,
                             method="RK45", rtol=1e-8, atol=1e-10, max_step=(stop - start) / 20,
                             dense_output=True)
        if not solution.success:
            raise MeasureError(f"integration at {charge * 1e15:g} fC failed: {solution.message}")
        inside = (t_eval >= start) & (t_eval < stop)
        out.append(solution.sol(t_eval[inside])[3])
        state = solution.y[:, -1]
    return t_eval, np.concatenate(out)


def peaks(curves, capacitances, charges, cf=CF, tau=TAU):
    """Peak shaper output in volts at each charge in coulombs.

    The CSA is linear in this model. Its output is the charge, spread evenly
    over 2 ns, through Cf with a one-pole decay of time constant tau, so it
    steps by Q/Cf and decays over about 50 ns with the default tau. Every nonlinearity comes
    from the transconductor tables, and the node capacitances are linear.
    """
    if cf <= 0 or tau <= 0:
        raise MeasureError("feedback capacitance and decay time must be positive")
    rhs = network(curves, capacitances)
    result = []
    for charge in charges:
        t, out = pulse(rhs, float(charge), cf, tau)
        result.append(pulse_peak(t, out, 0.0)[0])
    return np.array(result)


def record(env, folder, well_fb_v, code, capacitances, cf=CF, tau=TAU):
    """Run the curve deck, then print the model's linearity figures and write the curve.

    lin_inl_pct is taken over the row's seven charges and lin_inl_fine_pct over
    every half femtocoulomb from 1 to 12 fC.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures, text = run(curves_deck(env, well_fb_v, code), folder, "lin_curves")
    temps = set(temperatures_in_log(text))
    if temps != {float(env["SIGNOFF_TEMP"])}:
        raise MeasureError(f"sweeps ran at {sorted(temps)} C, not at {env['SIGNOFF_TEMP']} C")
    for key in ("trip_v", "csa_dc_v"):
        if key not in figures:
            raise MeasureError(f"the curve deck printed no {key}")
        emit(key, figures[key])
    curves = read_curves(folder)

    # report the slopes at the origin and the unit's cross term
    for name in ("unit", "input"):
        gm, gout = Table(name, *curves[name]).slopes()
        emit(f"{name}_gm_us", 1e6 * gm)
        emit(f"{name}_gout_us", 1e6 * gout)
    emit("unit_cross_pct", cross_term(*curves["unit"]))
    for name in NODES:
        emit(f"{name}_ff", 1e15 * capacitances[name])

    # solve the fine curve and read the row from it
    charges = np.array(FINE_CHARGES_FC)
    print(f"solving {charges.size} pulses from {charges[0]:g} to {charges[-1]:g} fC", flush=True)
    volts = peaks(curves, capacitances, charges * 1e-15, cf, tau)
    for q in ROW_CHARGES_FC:
        emit(f"lin_peak_{q}fc_mv", 1e3 * volts[np.isclose(charges, q)][0])
    row = np.isin(charges, ROW_CHARGES_FC)
    span = (charges >= ROW_CHARGES_FC[0]) & (charges <= ROW_CHARGES_FC[-1])
    emit("lin_inl_pct", nonlinearity(charges[row], volts[row]))
    emit("lin_inl_fine_pct", nonlinearity(charges[span], volts[span]))

    # write the table for the datasheet plot
    lines = ["# charge_fc peak_mv, written by model.large_signal"]
    lines += [f"{q:g} {1e3 * v:.4f}" for q, v in zip(charges, volts)]
    (folder / CURVE_TABLE).write_text("\n".join(lines) + "\n")
    return charges, volts

