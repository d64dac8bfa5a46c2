"""Whole-circuit decks: trim search, lock and forced-loop phases in one ngspice session."""

from pathlib import Path

from .ngspice import ROOT

LEVELS = ["biquad1", "biquad2", "shaper", "tuning", "linphaseshaper"]
CODES = range(32)
T_ENABLE = 1e-6
T_LOCK = 25e-6
VREG = 1.25
REFERENCE_HZ = 5e6

# probes of the master integrator and the shaper input
MASTER_IN = "v(xdut.xtuning.mip, xdut.xtuning.min)"
MASTER_OUT = "v(xdut.xtuning.mastp, xdut.xtuning.mastn)"
MASTER_OUT_DC = "v(xdut.xtuning.mastp) - v(xdut.xtuning.mastn)"
SHAPER_IN = "v(xdut.csa_out, xdut.dummy_lp)"
WELL_BIAS = "v(vreg) - v(vwell)"
SHAPER_OUT = "v(outp, outn)"


def bits(code):
    return [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]


def set_code(code):
    return "\n".join(f"alter vt{4 - i} dc={VREG * b}" for i, b in enumerate(bits(code)))


def levels(folder=None, master_offset=0.0):
    """Include lines of the hierarchy above the leaf cells.

    A master offset is a bench-only source in series with the master's
    positive input, written into a copy of the tuning level in `folder`.
    """
    lines = []
    for name in LEVELS:
        path = ROOT / "circuits" / (name + ".sp")
        if name == "tuning" and master_offset:
            path = offset_copy(path, Path(folder), master_offset)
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


def netlist(env, charge_fc=12.0, t_pulse=21e-6, reference_dc=0.625, master_offset=0.0):
    """Bench around the top cell: sources with real impedances and next-stage loads."""
    included = levels(env.get("SIGNOFF_DIR"), master_offset)
    current = charge_fc * 1e-15 / 2e-9
    return f"""linphaseshaper chain
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{included}
.option method=gear reltol=1e-4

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


def trim_search():
    """Control lines that sweep every code at 27 C with en low and keep the nearest to 5 MHz."""
    lines = ["option temp=27", "alter ven dc=0", "let best = 0", "let besterr = 1e30"]
    for code in CODES:
        lines += [
            f"* code {code}",
            set_code(code),
            "op",
            "ac dec 40 100k 200meg",
            f"let ratio = mag({MASTER_OUT}/{MASTER_IN})",
            "let ugf = -1",
            "meas ac ugf when ratio=1 fall=1",
            f"echo \"ugf_{code} = $&ugf\"",
            f"if abs(ugf - {REFERENCE_HZ:g}) < besterr",
            f"  let besterr = abs(ugf - {REFERENCE_HZ:g})",
            f"  let best = {code}",
            "end",
        ]
    lines.append('echo "code = $&best"')
    for code in CODES:
        lines += [f"if best = {code}", set_code(code), "end"]
    return lines


def lock(temp, t_stop=T_LOCK, step="2n"):
    """Control lines of the lock transient at the corner temperature."""
    return [
        f"option temp={temp}",
        f"tran {step} {t_stop:g}",
        f"let vfb = {WELL_BIAS}",
        "meas tran vlock avg v(vctrl) from=" + f"{t_stop - 1e-6:g} to={t_stop:g}",
        "meas tran fb_end avg vfb from=" + f"{t_stop - 1e-6:g} to={t_stop:g}",
        'echo "vctrl_locked = $&vlock"',
        'set vlock_value = "$&vlock"',
        'echo "well_fb_v = $&fb_end"',
    ]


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


def acquire(name, vctrl_expr, t_stop=T_LOCK, step="2n"):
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
    return [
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


def check_trim(figures):
    """Recompute the chosen code from the printed sweep and refuse a broken sweep."""
    from .extract import MeasureError
    sweep = {}
    for code in CODES:
        key = f"ugf_{code}"
        if key not in figures:
            raise MeasureError(f"trim sweep printed no {key}")
        sweep[code] = figures[key]
    valid = {c: f for c, f in sweep.items() if f > 0}
    if not valid:
        raise MeasureError("master never crossed unity gain in the trim sweep")
    chosen = min(valid, key=lambda c: abs(valid[c] - REFERENCE_HZ))
    if "code" not in figures or int(figures["code"]) != chosen:
        raise MeasureError(f"deck chose code {figures.get('code')}, sweep gives {chosen}")
    return chosen, sweep

