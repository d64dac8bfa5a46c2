"""Model bench: the locked corner from block simulations, against the transistors."""

import os
import sys

import numpy as np

from measure.benches import emit, locked_figures, prepare
from measure.extract import MeasureError

from . import blocks, gmc

F_REF = 10e6


def predict(env, folder, temp=None, name="model"):
    """Trim code, well bias at lock, and the locked shaper of the model at one temperature."""
    temp = float(env["SIGNOFF_TEMP"] if temp is None else temp)

    # trim at 27 C
    print("model: master gain at 5 MHz over the codes, 27 C", flush=True)
    code, ugf = gmc.trim_code(*blocks.master_trim(env, folder))

    # lock at the corner temperature
    print(f"model: master and unit over the well bias, {temp:g} C, code {code}", flush=True)
    sweep = blocks.master_sweep(env, folder, temp, code, name=f"{name}_sweep")
    write_sweep(folder, sweep)
    print("model: squarer pair at equal amplitudes", flush=True)
    error, sensitivity = blocks.squarer_error(env, folder, temp)
    fb, clamped = gmc.lock_bias(sweep["fb"], np.asarray(sweep["gain"]) / (1 + error))

    # shaper blocks at the lock
    print(f"model: biquads at {1e3 * fb:.1f} mV forward bias", flush=True)
    freq, tables = blocks.shaper_blocks(env, folder, temp, fb, code, name=f"{name}_shaper")
    figures, response = evaluate(code, ugf, sweep, fb, clamped, freq, tables)
    figures["squarer_error_pct"] = 100 * error
    figures["squarer_slope_mv_per_pct"] = 10 * sensitivity
    return figures, freq, response


def evaluate(code, ugf, sweep, fb, clamped, freq, tables):
    inputs, one, two = tables["model_inputs.txt"], tables["model_inject1.txt"], tables["model_inject2.txt"]
    h1 = inputs["n2"] / inputs["u1"]
    h2 = inputs["n4"] / inputs["u2"]
    response = gmc.shaper(h1, h2)
    f3db, deviation = gmc.corner(freq, response)
    first = gmc.biquad(freq, gmc.node_admittance(one["n1"], one["n2"], two["n1"], two["n2"]), F_REF)
    second = gmc.biquad(freq, gmc.node_admittance(one["n3"], one["n4"], two["n3"], two["n4"]), F_REF)
    mims = [gmc.mim_capacitance(freq, inputs[f"m{k}"], F_REF) for k in (1, 2, 3, 4)]

    # tuning slope of the unit at the lock
    gm = np.asarray(sweep["gm_unit"])
    slope = np.interp(fb, sweep["fb"], np.gradient(np.log(gm), sweep["fb"])) * 0.1 * 100
    ratio = np.interp(fb, sweep["fb"], gm / np.asarray(sweep["gm_master"]))
    figures = {
        "code": code,
        "ugf_code_mhz": ugf[code] / 1e6,
        "well_fb_mv": 1e3 * fb,
        "clamped": int(clamped),
        "f3db_mhz": f3db / 1e6,
        "error_pct": 100 * (f3db / gmc.TARGET_HZ - 1),
        "gd_dev_pct": deviation,
        "gm_unit_us": 1e6 * np.interp(fb, sweep["fb"], gm),
        "gm_unit_0_us": 1e6 * gm[0],
        "gm_unit_400_us": 1e6 * np.interp(0.4, sweep["fb"], gm),
        "master_ratio": ratio,
        "master_dc_gain": np.interp(fb, sweep["fb"], sweep["dc_gain"]),
        "tuning_slope_pct": slope,
        "biquad1_f0_mhz": first["f0"] / 1e6,
        "biquad1_q": first["q"],
        "biquad2_f0_mhz": second["f0"] / 1e6,
        "biquad2_q": second["q"],
    }

    # the same at 40 MHz, where the integrators' excess phase shows
    for label, nodes in (("biquad1", (one["n1"], one["n2"], two["n1"], two["n2"])),
                         ("biquad2", (one["n3"], one["n4"], two["n3"], two["n4"]))):
        high = gmc.biquad(freq, gmc.node_admittance(*nodes), gmc.TARGET_HZ)
        figures[f"{label}_f0_40_mhz"] = high["f0"] / 1e6
        figures[f"{label}_q_40"] = high["q"]
    nodes = [first["c1"], first["c2"], second["c1"], second["c2"]]
    conductances = [first["g1"], first["g2"], second["g1"], second["g2"]]
    for k, (c, mim, g) in enumerate(zip(nodes, mims, conductances), 1):
        figures[f"node{k}_ff"] = 1e15 * c
        figures[f"node{k}_parasitic_ff"] = 1e15 * (c - mim)
        figures[f"node{k}_g_us"] = 1e6 * g
    figures["gm_forward1_us"] = 1e6 * first["gf"]
    figures["gm_forward2_us"] = 1e6 * second["gf"]

    # ENC from the block noise, through the model's own pulse
    per_electron, peaking = gmc.peak_per_electron(freq, tables["csa"] * response)
    enc, shares = gmc.enc(freq, h2, tables["noise1"], tables["noise2"], per_electron)
    figures["gain_uv_per_e"] = 1e6 * per_electron
    figures["peaking_ns"] = 1e9 * peaking
    figures["enc_e"] = enc
    for group, value in shares.items():
        figures[f"enc_{group}_e"] = value
    return figures, response


def write_sweep(folder, sweep, name="tuning_curve.txt"):
    table = np.column_stack([sweep["fb"], 1e6 * sweep["gm_unit"], 1e6 * sweep["gm_master"], sweep["gain"],
                             sweep["dc_gain"]])
    np.savetxt(folder / name, table, header="well_fb_v gm_unit_us gm_master_us master_gain_5mhz master_gain_dc")


def main():
    env, folder = prepare()
    figures, freq, response = predict(env, folder)
    for key, value in figures.items():
        emit(f"model_{key}", value)
    np.savetxt(folder / "model_response.txt", np.column_stack([freq, response.real, response.imag]),
               header="frequency real imaginary")

    # transistors, trimmed and locked
    print("model: the whole circuit, trimmed and locked", flush=True)
    locked = locked_figures(env, folder, table_name="locked_ac.txt", deck_name="locked")
    for key in ("code", "well_fb_mv", "f3db_mhz"):
        emit(f"locked_{key}", locked[key])
    emit("agree_pct", 100 * abs(figures["f3db_mhz"] / locked["f3db_mhz"] - 1))


RECORD_TEMPS = (10, 27, 50, 70)
RECORD_BIASES = (("fb0", 0.0), ("trim", 0.2), ("fb400", 0.4))


def temperature_record():
    """Tuning range and locked corner of the model over 10 to 70 C, at the code trimmed at 27 C."""
    env, folder = prepare()
    code, _ = gmc.trim_code(*blocks.master_trim(env, folder))
    emit("model_code", code)
    rows = []
    for temp in RECORD_TEMPS:
        print(f"model: {temp} C", flush=True)
        sweep = blocks.master_sweep(env, folder, temp, code, name=f"sweep_{temp}")
        write_sweep(folder, sweep, f"tuning_curve_{temp}.txt")
        fb, clamped = gmc.lock_bias(sweep["fb"], sweep["gain"])
        corners = []
        for label, bias in RECORD_BIASES + (("locked", fb),):
            freq, tables = blocks.shaper_blocks(env, folder, temp, bias, code, name=f"shaper_{temp}_{label}",
                                                full=False)
            inputs = tables["model_inputs.txt"]
            corners.append(gmc.corner(freq, gmc.shaper(inputs["n2"] / inputs["u1"],
                                                       inputs["n4"] / inputs["u2"]))[0])
            emit(f"t{temp}_{label}_f3db_mhz", corners[-1] / 1e6)
        emit(f"t{temp}_well_fb_mv", 1e3 * fb)
        emit(f"t{temp}_clamped", int(clamped))
        emit(f"t{temp}_error_pct", 100 * (corners[-1] / gmc.TARGET_HZ - 1))
        rows.append([temp, 1e3 * fb, int(clamped)] + [c / 1e6 for c in corners])
    np.savetxt(folder / "temperature_record.txt", np.array(rows),
               header="temp_c well_fb_mv clamped f3db_fb0_mhz f3db_trim_mhz f3db_fb400_mhz f3db_locked_mhz")


def linearity_record():
    """Peak against charge of the large-signal model at the model's lock and node capacitances."""
    from . import large_signal
    env, folder = prepare()
    figures, _, _ = predict(env, folder)
    capacitances = {f"node{k}": 1e-15 * figures[f"node{k}_ff"] for k in (1, 2, 3, 4)}
    emit("model_code", figures["code"])
    emit("model_well_fb_mv", figures["well_fb_mv"])
    large_signal.record(env, folder, 1e-3 * figures["well_fb_mv"], figures["code"], capacitances)


RECORDS = {"temperature": temperature_record, "linearity": linearity_record}


if __name__ == "__main__":
    record = os.environ.get("MODEL_RECORD")
    if record is not None and record not in RECORDS:
        sys.exit(f"model: MODEL_RECORD must be one of {', '.join(RECORDS)}, not {record!r}")
    try:
        RECORDS[record]() if record else main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
