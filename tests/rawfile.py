"""Binary rawfiles in ngspice's layout, written for the reader's tests."""

import numpy as np

FREQ = np.logspace(3, 9, 31)

# names as ngspice 45 writes the noise1 plot of a resistor-loaded amplifier
DEVICE = "n.xa.xn.nsg13_lv_nmos"
RESISTOR = "n.xa.xr.nr1"
PARTS = {
    DEVICE: 2e-9,
    DEVICE + "_flicker": 0.0,
    DEVICE + "_idid": 2e-9,
    RESISTOR: 3e-9,
    RESISTOR + "_body thermal noise": 3e-9,
    RESISTOR + "_end 1 resistance thermal noise": 0.0,
    "rin": 1e-9,
    "rin_thermal": 1e-9,
}
TOTAL = np.sqrt(2e-9 ** 2 + 3e-9 ** 2 + 1e-9 ** 2)


def write_noise_raw(path, plotname="Noise Spectral Density Curves", points=None):
    """Write a noise1 plot with white densities and return its path."""
    names = ["frequency", "inoise_spectrum"] + [f"onoise_{n}" for n in PARTS] + ["onoise_spectrum"]
    columns = [FREQ, np.full(FREQ.size, 1e-6)]
    columns += [np.full(FREQ.size, v) for v in PARTS.values()]
    columns.append(np.full(FREQ.size, TOTAL))
    lines = ["Title: noise of a resistor-loaded amplifier", "Date: none", "Command: ngspice-45",
             f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {FREQ.size if points is None else points}", "Variables:"]
    kinds = ["frequency grid=3"] + ["voltage-density"] * (len(names) - 1)
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + body)
    return path
