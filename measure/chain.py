"""Whole-circuit decks: trim search, lock and forced-loop phases in one ngspice session."""

from pathlib import Path

from .ngspice import ROOT

LEVELS = ["biquad1", "biquad2", "shaper", "tuning", "linphaseshaper"]
CODES = range(32)
T_ENABLE = 1e-6
T_LOCK = 25e-6
T_SETTLED = 25e-6
VREG = 1.25
REFERENCE_HZ = 5e6

# transient step limit, 50 points a reference cycle with trapezoidal integration
# main's 12 fC peak reads 0.08 % above its value at a 2 ns limit.
STEP = "4n"

# probes of the master integrator and the shaper input
MASTER_OUT_DC = "v(xdut.xtuning.mastp) - v(xdut.xtuning.mastn)"
MASTER_IN_DIFF = "v(xdut.xtuning.mip) - v(xdut.xtuning.min)"
SHAPER_IN = "v(xdut.csa_out, xdut.dummy_lp)"
WELL_BIAS = "v(vreg) - v(vwell)"
SHAPER_OUT = "v(outp, outn)"


def bits(code):
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def set_code(code):
    return "\n".join(f"alter vt{4 - i} dc={VREG * b}" for i, b in enumerate(bits(code)))


def defined_cells(path):
    """Subcircuit names that a netlist file defines."""
    names = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def levels(folder=None, master_offset=0.0, netlist=None, probes=False):
    """Include lines of the hierarchy above the leaf cells.

    A level that the cell netlist already defines, such as a drawn block
    given extracted, is left out. A master offset is a bench-only source in
    series with the master's positive input, written into a copy of the
    tuning level in `folder`. With `probes`, the top and tuning levels are
    bench-only copies with the current probes of PROBES.
    """
    given = defined_cells(netlist) if netlist else set()
    lines = []
    for name in LEVELS:
        if name in given:
            continue
        path = ROOT / "circuits" / (name + ".sp")
        if name == "tuning" and master_offset:
            path = offset_copy(path, Path(folder), master_offset)
        if probes and name in PROBES:
            path = probe_copy(path, Path(folder), name, PROBES[name])
        lines.append(f".include {path}")
    return "\n".join(lines)


def offset_copy(path, folder, offset):
    """Copy of the tuning level with an offset source at the master's positive input."""
    from .extract import MeasureError
    out, found = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xmaster":
            node = fields[1]
            fields[1] = node + "_offset"
            out.append(" ".join(fields))
            out.append(f"vmasteroffset {node}_offset {node} dc {offset:g}")
            found = True
        else:
            out.append(line)
    if not found:
        raise MeasureError(f"{path} has no xmaster instance")
    copy = folder / "tuning_offset.sp"
    copy.write_text("\n".join(out) + "\n")
    return copy


# current probes of the power record, by level, instance and net
# Each probe is a 0 V source named vp<instance>_<net>, from the net to the
# instance's pin, so its current is what the block draws from that net.
PROBES = {
    "linphaseshaper": {
        "xregulator": ["vdda"],
        "xbias": ["vdda", "vreg"],
        "xcsa": ["vreg"],
        "xdummy": ["vreg"],
        "xshaper": ["vreg"],
        "xtuning": ["vreg"],
    },
    "tuning": {
        "xwell": ["vwell"],
    },
}


def probe_name(instance, net):
    return f"vp{instance[1:]}_{net}"


def probe_current(level, instance, net):
    """Current vector of one probe, seen from the bench's top instance."""
    path = "xdut" if level == "linphaseshaper" else "xdut.x" + level
    return f"i(v.{path}.{probe_name(instance, net)})"


def probe_copy(path, folder, level, breaks):
    """Copy of a level with a 0 V source between each broken net and its instance's pin."""
    from .extract import MeasureError
    out, found = [], set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        instance = fields[0].lower() if fields else ""
        if instance in breaks:
            end = next((k for k, f in enumerate(fields) if f[0] in "$;"), len(fields))
            nodes = [k for k in range(1, end) if "=" not in fields[k]][:-1]
            for net in breaks[instance]:
                hits = [k for k in nodes if fields[k].lower() == net]
                if len(hits) != 1:
                    raise MeasureError(f"{path}: {instance} has {len(hits)} pins on {net}, not one")
                fields[hits[0]] = f"{net}_{instance[1:]}"
                out.append(f"{probe_name(instance, net)} {net} {net}_{instance[1:]} dc 0")
                found.add((instance, net))
            out.append(" ".join(fields))
        else:
            out.append(line)
    missing = [f"{i} {n}" for i, nets in breaks.items() for n in nets if (i, n) not in found]
    if missing:
        raise MeasureError(f"{path} lacks " + ", ".join(missing))
    copy = folder / f"{level}_probes.sp"
    copy.write_text("\n".join(out) + "\n")
    return copy


def netlist(env, charge_fc=12.0, t_pulse=21e-6, reference_dc=0.625, master_offset=0.0, probes=False):
    """Bench around the top cell: sources with real impedances and next-stage loads."""
    included = levels(env.get("SIGNOFF_DIR"), master_offset, env.get("SIGNOFF_NETLIST"), probes)
    current = charge_fc * 1e-15 / 2e-9
    return f"""linphaseshaper chain
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{included}
.option method=trap reltol=1e-4

* supply and references
vsup nsup 0 dc {{vdd}}
rsup nsup vdda 0.5
vrefsrc nref 0 dc {{vref}}
rref nref vref 1k
iib vdda ibias dc 10u
cib ibias 0 0.5p

* detector model
cdet det 0 200f
idet det 0 dc 0 ac 1 pulse(0 {current:.6g} {t_pulse:.6g} 0.2n 0.2n 1.8n 1)

* tuning reference, 150 mV peak differential
vfp nfp 0 dc {reference_dc:g} ac 0.5 sin({reference_dc:g} 0.075 {REFERENCE_HZ:g} 0)
vfn nfn 0 dc {reference_dc:g} ac 0.5 180 sin({reference_dc:g} -0.075 {REFERENCE_HZ:g} 0)
rfp nfp frefp 1k
rfn nfn frefn 1k

* enable and trim pins
ven nen 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 1e-9:g} {VREG})
ren nen en 1k
vt4 nt4 0 dc 0
vt3 nt3 0 dc 0
vt2 nt2 0 dc 0
vt1 nt1 0 dc 0
vt0 nt0 0 dc 0
rt4 nt4 t4 1k
rt3 nt3 t3 1k
rt2 nt2 t2 1k
rt1 nt1 t1 1k
rt0 nt0 t0 1k

* vctrl forcing, open until the AC phase
* The switch holds vctrl until enable in the acquisition runs only.
vforce nforce 0 dc 0.6
rforce nforce vctrl 1e12
vrelease nrelease 0 dc 0 pwl(0 0 1 0)
srelease nforce vctrl nrelease 0 release
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e12

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

xdut vdda 0 vref ibias vreg det outp outn frefp frefn en t4 t3 t2 t1 t0 vctrl vwell linphaseshaper
"""


# AC sources
# An AC run answers every AC source of the deck at once, so each reading
# keeps only the source of its own path.
DETECTOR_AC = 1.0
REFERENCE_AC = 0.5


def ac_path(path):
    """Control lines that leave only the detector's or the reference's AC source on."""
    if path not in ("detector", "reference"):
        raise ValueError(f"no AC path {path!r}")
    detector = DETECTOR_AC if path == "detector" else 0
    reference = REFERENCE_AC if path == "reference" else 0
    return [f"alter @idet[acmag] = {detector:g}",
            f"alter @vfp[acmag] = {reference:g}",
            f"alter @vfn[acmag] = {reference:g}"]


# master sweep around the unity-gain frequency
MASTER_SWEEP = "ac dec 100 0.5meg 50meg"


def master_ac(table):
    """Control lines of one AC run that write the master's transfer from the reference alone."""
    return ac_path("reference") + [
        MASTER_SWEEP,
        f"let master = ({MASTER_OUT_DC})/({MASTER_IN_DIFF})",
        "let master_re = real(master)",
        "let master_im = imag(master)",
        f"wrdata {table} master_re master_im",
    ]


# trim search
TRIM_START = 15
TRIM_STEPS = 8
TRIM_SETTLE = 1.6e-6
TRIM_STOP = 2.6e-6
TRIM_SLOPE = 0.0484
MASTER_DC_GAIN = 8.0


def trim_search(method="ac", label="trim"):
    """Control lines that find the code nearest 5 MHz at 27 C with en low.

    Each step measures the master's unity-gain frequency at one code and
    predicts the next code from the bank's slope, kept strictly between the
    highest code above 5 MHz and the lowest below. The search ends once
    those two codes are adjacent or at a bank end. The AC method reads the
    frequency where the master's gain falls through 1 with the reference
    alone driving. The transient method estimates it from the gain at 5 MHz
    over whole cycles and an assumed DC gain, and is kept for the record
    that compares the two.
    """
    if method not in ("ac", "transient"):
        raise ValueError(f"no trim method {method!r}")
    lines = ["option temp=27", "alter @ven[pwl] = [ 0 0 1 0 ]",
             f"set code = {TRIM_START}", "set up = -1", "set dn = 32",
             "set ugf_up = 0", "set ugf_dn = 0", "set step = 0", "set searching = 1"]
    if method == "ac":
        lines += ac_path("reference")
    body = ["* set the code"]
    for code in CODES:
        body += [f"if $code = {code}", set_code(code), "end"]
    if method == "ac":
        body += [
            "* frequency where the gain falls through 1",
            MASTER_SWEEP,
            f"let gain = mag(({MASTER_OUT_DC})/({MASTER_IN_DIFF}))",
            "meas ac ugf when gain=1 fall=1",
        ]
    else:
        body += [
            "* gain at 5 MHz over whole cycles",
            f"tran {STEP} {TRIM_STOP:g}",
            f"let vin = {MASTER_IN_DIFF}",
            f"let vout = {MASTER_OUT_DC}",
            f"meas tran in_rms rms vin from={TRIM_SETTLE:g} to={TRIM_STOP:g}",
            f"meas tran in_avg avg vin from={TRIM_SETTLE:g} to={TRIM_STOP:g}",
            f"meas tran out_rms rms vout from={TRIM_SETTLE:g} to={TRIM_STOP:g}",
            f"meas tran out_avg avg vout from={TRIM_SETTLE:g} to={TRIM_STOP:g}",
            "let gain = sqrt(out_rms^2 - out_avg^2) / sqrt(in_rms^2 - in_avg^2)",
            f"let ugf = {REFERENCE_HZ:g} * gain / sqrt(1 - gain^2 / {MASTER_DC_GAIN ** 2:g})",
        ]
    body += [
        "let c = $code",
        f'echo "{label} step $&c $&ugf"',
        "* narrow the bracket",
        f"if ugf ge {REFERENCE_HZ:g}",
        "  set up = $code",
        '  set ugf_up = "$&ugf"',
        "else",
        "  set dn = $code",
        '  set ugf_dn = "$&ugf"',
        "end",
        "* predict the next code",
        f"let next = floor(((1 + {TRIM_SLOPE:g} * c) * ugf / {REFERENCE_HZ:g} - 1) / {TRIM_SLOPE:g} + 0.5)",
        "let low = $up + 1",
        "let next = (next + low + abs(next - low)) / 2",
        "let high = $dn - 1",
        "let next = (next + high - abs(next - high)) / 2",
        'set code = "$&next"',
        "let s = $step + 1",
        'set step = "$&s"',
        f"let more = ($dn - $up gt 1) * ($up lt 31) * ($dn gt 0) * ($step lt {TRIM_STEPS})",
        'set searching = "$&more"',
    ]
    lines += ["while $searching = 1"] + ["  " + b for b in body] + ["end"]
    lines += [
        "* nearest of the bracket",
        "if $up = -1",
        "  set code = 0",
        "else",
        "  if $dn = 32",
        "    set code = 31",
        "  else",
        f"    let eup = $ugf_up - {REFERENCE_HZ:g}",
        f"    let edn = {REFERENCE_HZ:g} - $ugf_dn",
        "    if eup le edn",
        "      set code = $up",
        "    else",
        "      set code = $dn",
        "    end",
        "  end",
        "end",
        'echo "' + ("code" if label == "trim" else f"{label}_code") + ' = $code"',
    ]
    for code in CODES:
        lines += [f"if $code = {code}", set_code(code), "end"]
    if method == "ac":
        lines += ac_path("detector")
    lines.append(f"alter @ven[pwl] = [ 0 0 {T_ENABLE:g} 0 {T_ENABLE + 1e-9:g} {VREG} ]")
    return lines


def lock(temp, t_stop=T_LOCK, step=STEP):
    """Control lines of the lock transient at the corner temperature.

    The well bias is averaged over the last microsecond and over the one
    three microseconds earlier, so that a loop still moving can be refused.
    """
    return [
        f"option temp={temp}",
        f"tran {step} {t_stop:g}",
        f"let vfb = {WELL_BIAS}",
        "meas tran vlock avg v(vctrl) from=" + f"{t_stop - 1e-6:g} to={t_stop:g}",
        "meas tran fb_end avg vfb from=" + f"{t_stop - 1e-6:g} to={t_stop:g}",
        "meas tran fb_before avg vfb from=" + f"{t_stop - 4e-6:g} to={t_stop - 3e-6:g}",
        'echo "vctrl_locked = $&vlock"',
        'set vlock_value = "$&vlock"',
        'echo "well_fb_v = $&fb_end"',
        'echo "well_fb_before_v = $&fb_before"',
    ]


def check_settled(figures, limit=2e-3):
    """Refuse a lock whose well bias still moved by more than `limit` volts over 3 us."""
    from .extract import MeasureError
    for key in ("well_fb_v", "well_fb_before_v"):
        if key not in figures:
            raise MeasureError(f"the lock transient printed no {key}")
    drift = figures["well_fb_v"] - figures["well_fb_before_v"]
    if abs(drift) > limit:
        raise MeasureError(f"the well bias still moved by {1e3 * drift:.2f} mV over the last 3 us")
    return drift


def well_ends():
    """Control lines that find the vctrl of each end of the well range.

    The forward bias falls as vctrl rises. Its 0.4 V end is found by a forced
    sweep, and its 0 V end is vctrl at the rail, where the follower's source
    is pressed into the rail.
    """
    return [
        "alter rforce = 1",
        f"dc vforce 0 {VREG} 0.01",
        f"let fbsweep = {WELL_BIAS}",
        "meas dc vc_clamp when fbsweep=0.4 fall=1",
        "alter rforce = 1e12",
        'echo "vctrl_fb400 = $&vc_clamp"',
        'set vc_clamp_value = "$&vc_clamp"',
    ]


def acquire(name, vctrl_expr, t_stop=T_LOCK, step=STEP):
    """Control lines of one lock transient with vctrl released from a forced start at enable."""
    return [
        f"alter vforce dc={vctrl_expr}",
        f"alter @vrelease[pwl] = [ 0 1 {T_ENABLE:g} 1 {T_ENABLE + 1e-9:g} 0 ]",
        f"tran {step} {t_stop:g}",
        f"let vfb = {WELL_BIAS}",
        f"wrdata {name} vfb",
        f"alter @vrelease[pwl] = [ 0 0 1 0 ]",
    ]


def force(value="$vlock_value"):
    """Control lines that hold vctrl at a value for the AC and noise phases.

    The locked value is kept in a variable, since later analyses start new plots.
    """
    return [f"alter vforce dc={value}", "alter rforce = 1", "op"]


def shaper_ac(table):
    """Control lines of one AC run that write the shaper's complex transfer."""
    return ac_path("detector") + [
        "ac dec 100 100k 1g",
        f"let shaper = {SHAPER_OUT}/{SHAPER_IN}",
        "let shaper_re = real(shaper)",
        "let shaper_im = imag(shaper)",
        f"wrdata {table} shaper_re shaper_im",
    ]


def deck(env, control, **netlist_options):
    body = "\n".join(["set num_threads=1"] + control)
    return netlist(env, **netlist_options) + f"\n.control\n{body}\n.endc\n.end\n"


def temperatures_in_log(text):
    """Temperatures that the analyses of a log ran at."""
    temps = []
    for line in text.splitlines():
        if line.startswith("Doing analysis at TEMP"):
            temps.append(float(line.split("=")[1].split()[0]))
    return temps


def trim_steps(text, label="trim"):
    """Codes and unity-gain estimates that the search printed, in order."""
    from .extract import MeasureError
    steps = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] != [label, "step"]:
            continue
        try:
            code, ugf = int(fields[2]), float(fields[3])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"unreadable trim step: {line.strip()}") from error
        if code not in CODES or not ugf > 0 or len(fields) != 4:
            raise MeasureError(f"trim step out of range: {line.strip()}")
        steps.append((code, ugf))
    return steps


def check_trim(figures, text, label="trim"):
    """Recompute the chosen code from the printed steps and refuse a broken search.

    Codes at or above 5 MHz must all lie below the codes under it, and the
    highest code above and lowest below must be adjacent unless the search
    ended at a bank end. The nearer of the two is the code.
    """
    from .extract import MeasureError
    steps = trim_steps(text, label)
    if not steps:
        raise MeasureError("the trim search printed no step")
    sweep = dict(steps)
    if len(sweep) != len(steps):
        raise MeasureError("the trim search measured a code twice")
    above = [c for c, f in sweep.items() if f >= REFERENCE_HZ]
    below = [c for c, f in sweep.items() if f < REFERENCE_HZ]
    if above and below and max(above) > min(below):
        raise MeasureError("unity-gain frequency does not fall with code")
    if not above:
        if min(below) != 0:
            raise MeasureError("the search stopped above code 0 with every code below 5 MHz")
        chosen = 0
    elif not below:
        if max(above) != CODES[-1]:
            raise MeasureError("the search stopped below code 31 with every code above 5 MHz")
        chosen = CODES[-1]
    else:
        up, dn = max(above), min(below)
        if dn - up != 1:
            raise MeasureError(f"the search ended with codes {up} and {dn} not adjacent")
        chosen = up if sweep[up] - REFERENCE_HZ <= REFERENCE_HZ - sweep[dn] else dn
    key = "code" if label == "trim" else f"{label}_code"
    if key not in figures or int(figures[key]) != chosen:
        raise MeasureError(f"deck chose code {figures.get(key)}, steps give {chosen}")
    return chosen, sweep
