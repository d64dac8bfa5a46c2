"""Block decks of the model."""

import re
from pathlib import Path

import numpy as np

from measure.chain import CODES, REFERENCE_HZ, VREG, bits, defined_cells
from measure.extract import MeasureError, device_totals
from measure.ngspice import ROOT, run
from measure.table import read_named, read_raw

TRIM_FB = 0.2
FB_GRID = [round(0.025 * k, 3) for k in range(19)]

# linear grid for the shaper, fine enough for the pulse's inverse transform
F_STEP = 0.5e6
F_POINTS = 2000

# master output path in the tuning level
OUTPUT_PATH = ["xcbop", "xcbon", "xrbop", "xrbon", "xbufout", "xsqout", "xlfout"]


def instance_lines(path, names):
    """Instance lines of a netlist, by name, in the order asked."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            found[fields[0].lower()] = line.split("$")[0].split(";")[0].strip()
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path} has no instance {' '.join(missing)}")
    return [found[n] for n in names]


def renamed(line, nodes):
    """An instance line with some of its nodes renamed."""
    fields = line.split()
    return " ".join([fields[0]] + [nodes.get(f, f) for f in fields[1:]])


def probe_copy(netlist, cell, extra):
    """Text of a subcircuit from `netlist` with inner nets made ports, renamed CELL_probe."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            inside = True
            lines.append(" ".join([".subckt", cell + "_probe"] + fields[2:] + extra))
            continue
        if inside:
            if fields and fields[0].lower() == ".ends":
                lines.append(".ends")
                return "\n".join(lines)
            lines.append(line)
    raise MeasureError(f"{netlist} defines no subcircuit {cell}")


def cell_source(env, cell):
    """File that defines a cell: the signoff netlist for leaf and drawn cells, else the schematic."""
    netlist = Path(env["SIGNOFF_NETLIST"])
    if cell in defined_cells(netlist):
        return netlist
    path = ROOT / "circuits" / (cell + ".sp")
    if not path.is_file():
        raise MeasureError(f"no netlist defines {cell}")
    return path


def common(env, title, fb=TRIM_FB, code=15):
    """Deck head: kit, cells, rail, bias and trim pins, with the well at `fb` forward bias."""
    code_lines = "\n".join(f"vt{4 - i} t{4 - i} 0 dc {VREG * b}" for i, b in enumerate(bits(code)))
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* rail, bias and well
vsup vdda 0 dc {{vdd}}
vreg vreg 0 dc {{vref}}
iib vdda ibias dc 10u
xbias vdda vreg ibias nbias pbias nbias_hv pbias_hv 0 bias
vwell vwell 0 dc {VREG - fb:.6g}

* trim pins
{code_lines}

* trip point of a unit on the tuned well
xtrip trip trip trip trip vreg vwell 0 gm_unit
"""


def held(name, node, ac=0.0):
    """A node held at the trip point, with an AC part and its current read by the 0 V source."""
    return f"e{name} s{name} 0 trip 0 1\nv{name} {node} s{name} dc 0 ac {ac:g}"


def master_deck(env):
    """The master with its buffer load, driven at its inputs, and a unit and a master with held outputs."""
    path = [renamed(line, {"cmref": "trip", "vss": "0"})
            for line in instance_lines(ROOT / "circuits" / "tuning.sp", OUTPUT_PATH)]
    return common(env, "master and unit blocks") + f"""
* master, outputs free into the buffer path
{held("mip", "mip", 0.5)}
{held("min", "min", -0.5)}
xmaster mip min mastp mastn t4 t3 t2 t1 t0 vreg vwell 0 master_int
{chr(10).join(path)}

* master with held outputs
{held("gmop", "gmop")}
{held("gmon", "gmon")}
xmasterg mip min gmop gmon t4 t3 t2 t1 t0 vreg vwell 0 master_int

* unit with held outputs
{held("uop", "uop")}
{held("uon", "uon")}
xunit mip min uop uon vreg vwell 0 gm_unit
"""


# squarer pair, both paths of the tuning level
INPUT_PATH = ["xcbip", "xcbin", "xrbip", "xrbin", "xbufin", "xsqin", "xlfin"]
LOCK_AMPLITUDE = 0.14
SQUARER_STEP = 0.02
SQUARER_SETTLE = 3e-6
SQUARER_STOP = 4e-6


def squarer_deck(env):
    """Both buffer, squarer and filter paths, driven by equal 5 MHz sines at the master's lock amplitude."""
    paths = [renamed(line, {"cmref": "trip", "vss": "0"})
             for line in instance_lines(ROOT / "circuits" / "tuning.sp", INPUT_PATH + OUTPUT_PATH)]
    half = LOCK_AMPLITUDE / 2
    drives = []
    for node, sign in (("mip", 1), ("min", -1), ("mastp", 1), ("mastn", -1)):
        drives.append(f"e{node} s{node} 0 trip 0 1\n"
                      f"v{node} {node} s{node} dc 0 sin(0 {sign * half:g} {REFERENCE_HZ:g} 0)")
    return common(env, "squarer pair") + "\n* equal sines at the master's input and output\n" + \
        "\n".join(drives) + "\n\n* both paths\n" + "\n".join(paths) + "\n"


def squarer_control(temp):
    """Filter difference with equal amplitudes, then with the output path a step larger."""
    lines = ["set num_threads=1", f"option temp={temp}"]
    half = LOCK_AMPLITUDE / 2
    for label, scale in (("equal", 1.0), ("step", 1 + SQUARER_STEP)):
        lines += [f"alter @vmastp[sin] = [ 0 {half * scale:g} {REFERENCE_HZ:g} 0 ]",
                  f"alter @vmastn[sin] = [ 0 {-half * scale:g} {REFERENCE_HZ:g} 0 ]",
                  f"tran 2n {SQUARER_STOP:g}",
                  "let diff = v(filout) - v(filin)",
                  f"meas tran d_{label} avg diff from={SQUARER_SETTLE:g} to={SQUARER_STOP:g}",
                  f'echo "squarer_{label} $&d_{label}"', "destroy"]
    return lines


def squarer_error(env, folder, temp):
    """Relative amplitude error at which the two filtered squarer outputs are equal.

    The master then locks where its gain is one plus this error.
    """
    deck = squarer_deck(env) + "\n.control\n" + "\n".join(squarer_control(temp)) + "\n.endc\n.end\n"
    _, text = run(deck, folder, "model_squarer")
    equal = read_rows(text, "squarer_equal", 1)[0, 0]
    step = read_rows(text, "squarer_step", 1)[0, 0]
    if step == equal:
        raise MeasureError("the squarer pair does not answer an amplitude step")
    return -equal / (step - equal) * SQUARER_STEP, (step - equal) / SQUARER_STEP


def set_code_lines(code):
    return [f"alter vt{4 - i} dc={VREG * b}" for i, b in enumerate(bits(code))]


MASTER_GAIN = "abs((v(mastp) - v(mastn)) / (v(mip) - v(min)))"


def trim_control():
    """Master gain at 5 MHz and at 100 kHz for every code, at 27 C with the well at the trim point."""
    lines = ["set num_threads=1", "option temp=27"]
    for code in CODES:
        lines += set_code_lines(code)
        lines += [f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
                  f"let g = {MASTER_GAIN}",
                  'set gain = "$&g"',
                  "destroy",
                  "ac lin 1 100k 100k",
                  f"let g0 = {MASTER_GAIN}",
                  f'echo "trim_gain {code} $gain $&g0"', "destroy"]
    return lines


def sweep_control(temp, code):
    """Master gain at 5 MHz and the unit's and master's gm over the well bias."""
    lines = ["set num_threads=1", f"option temp={temp}"] + set_code_lines(code)
    for fb in FB_GRID:
        lines += [f"alter vwell dc={VREG - fb:.6g}",
                  f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
                  f"let g = {MASTER_GAIN}",
                  'set gain = "$&g"',
                  "destroy",
                  "ac lin 1 100k 100k",
                  "let gu = real(i(vuop) - i(vuon))",
                  "let gmm = real(i(vgmop) - i(vgmon))",
                  f"let g0 = {MASTER_GAIN}",
                  f'echo "sweep {fb:g} $gain $&gu $&gmm $&g0"', "destroy"]
    return lines


def read_rows(text, key, width):
    """Rows of numbers echoed under `key`, each of `width` fields after the key."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        if len(fields) != width + 1:
            raise MeasureError(f"unreadable {key} line: {line.strip()}")
        try:
            values = [float(f) for f in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"unreadable {key} line: {line.strip()}") from error
        if not all(np.isfinite(values)):
            raise MeasureError(f"{key} line holds NaN or inf: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"the deck printed no {key} line")
    return np.array(rows)


def master_trim(env, folder):
    """Master gain at 5 MHz and its DC gain against code, at 27 C and the trim point."""
    deck = master_deck(env) + "\n.control\n" + "\n".join(trim_control()) + "\n.endc\n.end\n"
    _, text = run(deck, folder, "model_trim")
    rows = read_rows(text, "trim_gain", 3)
    if [int(c) for c in rows[:, 0]] != list(CODES):
        raise MeasureError("the trim deck did not print every code once, in order")
    return rows[:, 1], rows[:, 2]


def master_sweep(env, folder, temp, code, name="model_sweep"):
    """Master gain at 5 MHz, unit gm and master gm against forward bias."""
    deck = master_deck(env) + "\n.control\n" + "\n".join(sweep_control(temp, code)) + "\n.endc\n.end\n"
    _, text = run(deck, folder, name)
    rows = read_rows(text, "sweep", 5)
    if rows.shape[0] != len(FB_GRID) or not np.allclose(rows[:, 0], FB_GRID):
        raise MeasureError("the sweep deck did not print every well bias once, in order")
    return {"fb": rows[:, 0], "gain": rows[:, 1], "gm_unit": rows[:, 2], "gm_master": rows[:, 3],
            "dc_gain": rows[:, 4]}


# shaper blocks
BIQUAD_NODES = {"biquad1": ("n1p", "n1n"), "biquad2": ("n3p", "n3n")}


def shaper_deck(env, fb, code):
    """Both biquads alone, each with its inner node made a port, and the CSA pair for the input levels."""
    probes = [probe_copy(cell_source(env, cell), cell, list(nodes)) for cell, nodes in BIQUAD_NODES.items()]
    banks = node_mims()
    return common(env, "shaper blocks", fb, code) + f"""
{probes[0]}
{probes[1]}

* CSA pair for the input levels
cdet det 0 200f
idet det 0 dc 0 ac 0
xcsa det csa_out vreg 0 csa
xdummy dummy_in dummy_out vreg 0 csa
xdummylp dummy_out dummy_lp 0 dummy_filter

* biquad 1, input at the CSA levels, next-stage unit on its output
ein1p sin1p 0 csa_out 0 1
vin1p in1p sin1p dc 0 ac 0
ein1n sin1n 0 dummy_lp 0 1
vin1n in1n sin1n dc 0 ac 0
xb1 in1p in1n midp midn t4 t3 t2 t1 t0 vreg vwell 0 n1p n1n biquad1_probe
{held("nlp", "nlp")}
{held("nln", "nln")}
xnext midp midn nlp nln vreg vwell 0 gm_unit

* biquad 2 from the trip point, 50 fF next-stage load
{held("in2p", "in2p")}
{held("in2n", "in2n")}
xb2 in2p in2n outp outn t4 t3 t2 t1 t0 vreg vwell 0 n3p n3n biquad2_probe
cloadp outp 0 50f
cloadn outn 0 50f

* test currents into the nodes
ij1p 0 n1p dc 0 ac 0
ij1n 0 n1n dc 0 ac 0
ij2p 0 midp dc 0 ac 0
ij2n 0 midn dc 0 ac 0
ij3p 0 n3p dc 0 ac 0
ij3n 0 n3n dc 0 ac 0
ij4p 0 outp dc 0 ac 0
ij4n 0 outn dc 0 ac 0

* node MIM alone, driven from the trip point
{banks}
"""


NODE_LINES = {1: ("biquad1", "n1p", "n1n"), 2: ("biquad1", "outp", "outn"),
              3: ("biquad2", "n3p", "n3n"), 4: ("biquad2", "outp", "outn")}
MIM_CELLS = ("cap_bank", "cap_cmim")


def node_mims():
    """The MIM instances of each shaper node, copied from the biquads onto their own held nodes."""
    lines = []
    for node, (cell, p, n) in NODE_LINES.items():
        found = 0
        for line in (ROOT / "circuits" / (cell + ".sp")).read_text().splitlines():
            fields = line.split(";")[0].split("$")[0].split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            master = [f for f in fields[1:] if "=" not in f][-1].lower()
            if master not in MIM_CELLS or not {p, n} & set(fields[1:]):
                continue
            nets = {p: f"mim{node}p", n: f"mim{node}n", "vss": "0"}
            lines.append(renamed(" ".join(fields), nets).replace(fields[0], f"{fields[0]}_{node}", 1))
            found += 1
        if not found:
            raise MeasureError(f"{cell} has no MIM on node {node}")
        lines += [held(f"mim{node}p", f"mim{node}p"), held(f"mim{node}n", f"mim{node}n")]
    return "\n".join(lines)


INJECT = {1: ("ij1p", "ij1n"), 2: ("ij2p", "ij2n"), 3: ("ij3p", "ij3n"), 4: ("ij4p", "ij4n")}
NODE_PROBES = {1: "v(n1p) - v(n1n)", 2: "v(midp) - v(midn)", 3: "v(n3p) - v(n3n)", 4: "v(outp) - v(outn)"}


def shaper_control(temp, full=True):
    """AC runs: the two inputs driven, then a test current into each node pair.

    Without `full`, only the inputs are driven.
    """
    sweep = f"ac lin {F_POINTS} {F_STEP:g} {F_STEP * F_POINTS:g}"
    lines = ["set num_threads=1", f"option temp={temp}", "set wr_singlescale", "set wr_vecnames"]

    def write(name):
        out = []
        for k, probe in NODE_PROBES.items():
            out += [f"let n{k} = {probe}", f"let n{k}_re = real(n{k})", f"let n{k}_im = imag(n{k})"]
        out += ["let u1 = v(in1p) - v(in1n)", "let u1_re = real(u1)", "let u1_im = imag(u1)",
                "let u2 = v(in2p) - v(in2n)", "let u2_re = real(u2)", "let u2_im = imag(u2)"]
        vectors = " ".join(f"n{k}_re n{k}_im" for k in NODE_PROBES) + " u1_re u1_im u2_re u2_im"
        mims = " ".join(f"m{k}_re m{k}_im" for k in NODE_PROBES)
        for k in NODE_PROBES:
            out += [f"let m{k} = i(vmim{k}p) - i(vmim{k}n)", f"let m{k}_re = real(m{k})",
                    f"let m{k}_im = imag(m{k})"]
        out += [f"wrdata {name} {vectors} {mims}", "destroy"]
        return out

    # inputs driven, MIM nodes driven
    drive = ["alter vin1p ac=1", "alter vin2p ac=0.5", "alter vin2n ac=-0.5"]
    drive += [f"alter vmim{k}{s} ac={a}" for k in NODE_PROBES for s, a in (("p", 0.5), ("n", -0.5))]
    lines += drive + [sweep] + write("model_inputs.txt")
    if not full:
        return lines
    lines += ["alter vin1p ac=0", "alter vin2p ac=0", "alter vin2n ac=0"]
    lines += [f"alter vmim{k}{s} ac=0" for k in NODE_PROBES for s in "pn"]

    # test currents, biquad 1 and biquad 2 at once
    for first, second in ((1, 3), (2, 4)):
        on = [f"alter {INJECT[first][0]} ac=0.5", f"alter {INJECT[first][1]} ac=-0.5",
              f"alter {INJECT[second][0]} ac=0.5", f"alter {INJECT[second][1]} ac=-0.5"]
        off = [f"alter {INJECT[k][s]} ac=0" for k in (first, second) for s in (0, 1)]
        lines += on + [sweep] + write(f"model_inject{first}.txt") + off

    # CSA transimpedance from the detector
    lines += ["alter idet ac=1", sweep, "let z_re = real(v(csa_out))", "let z_im = imag(v(csa_out))",
              "wrdata model_csa.txt z_re z_im", "destroy", "alter idet ac=0"]

    # output noise of each biquad, CSA pair included in the first
    lines += ["* ngspice's noise analysis runs only on the Sparse solver", "option sparse",
              "set filetype=binary"]
    for name, output, source in (("model_noise1.raw", "v(midp,midn)", "vin1p"),
                                 ("model_noise2.raw", "v(outp,outn)", "vin2p")):
        lines += [f"noise {output} {source} dec 20 1k 2.5g 1", "setplot previous", f"write {name}", "destroy all"]
    return lines


COLUMNS = [f"n{k}" for k in NODE_PROBES] + ["u1", "u2"] + [f"m{k}" for k in NODE_PROBES]


def read_ac(path):
    """Complex vectors of one shaper AC table, by name."""
    freq, values = read_named(path, 2 * len(COLUMNS))
    return freq, {name: values[2 * k] + 1j * values[2 * k + 1] for k, name in enumerate(COLUMNS)}


def noise_group(device):
    """Share of the model's ENC that a device of the shaper deck belongs to."""
    path = device.lower().split(".")
    if "xcsa" in path:
        return "csa"
    if any(part.startswith("xdummy") for part in path):
        return "dummy"
    if "xb1" in path or "xb2" in path:
        return "shaper"
    return "bench"


def read_noise(path):
    """Frequency, total density and each group's density of one noise run, in V/sqrt(Hz)."""
    vectors = read_raw(path, "Noise Spectral Density Curves")
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise MeasureError(f"{path} holds no output noise spectrum")
    groups = {}
    for device in device_totals(vectors):
        power = np.asarray(vectors["onoise_" + device]) ** 2
        group = noise_group(device)
        groups[group] = groups.get(group, 0.0) + power
    return np.asarray(vectors["frequency"]), np.asarray(vectors["onoise_spectrum"]), \
        {group: np.sqrt(power) for group, power in groups.items()}


def shaper_blocks(env, folder, temp, fb, code, name="model_shaper", full=True):
    """Node voltages of both biquads for their inputs and for a test current into each node.

    Without `full`, only the transfer from the inputs is run.
    """
    control = shaper_control(temp, full)
    deck = shaper_deck(env, fb, code) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    for key in ("model_inputs.txt", "model_inject1.txt", "model_inject2.txt", "model_csa.txt",
                "model_noise1.raw", "model_noise2.raw"):
        (Path(folder) / key).unlink(missing_ok=True)
    run(deck, Path(folder), name)
    tables = {}
    for key in ("model_inputs.txt", "model_inject1.txt", "model_inject2.txt")[:3 if full else 1]:
        freq, tables[key] = read_ac(Path(folder) / key)
        if freq.size != F_POINTS or not np.isclose(freq[0], F_STEP):
            raise MeasureError(f"{key} does not hold the {F_POINTS}-point sweep")
    if not full:
        return freq, tables
    csa_freq, (z_re, z_im) = read_named(Path(folder) / "model_csa.txt", 2)
    csa = z_re + 1j * z_im
    if csa_freq.shape != freq.shape or not np.allclose(csa_freq, freq):
        raise MeasureError("the CSA table is not on the shaper's grid")
    tables["csa"] = csa
    for k in (1, 2):
        tables[f"noise{k}"] = read_noise(Path(folder) / f"model_noise{k}.raw")
    return freq, tables
