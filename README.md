# linphaseshaper

linphaseshaper is the analog front end of one pixel of a photon-counting CT detector in IHP SG13G2. A charge-sensitive amplifier (CSA) integrates the detector charge, and a fourth-order Bessel Gm-C filter of Nauta inverter transconductors shapes it with a 40 MHz corner. A 5-bit MIM trim, set once per die at 27 C, removes process. A master-slave loop then holds the corner against temperature by tuning the forward bias of the n-well under every pull-up PMOS of the filter, from 0 to 0.4 V around a 0.2 V trim point. Every inverter runs from a 1.25 V rail that an internal regulator makes from the 3.0 to 3.6 V analog supply.

```
 vdda --> [regulator] --> vreg 1.25 V          frefp/n 5 MHz      en    t4..t0
                                                   |               |       |
 det --> [csa] ------+ inp               [master_int] -> [sq_buffer] x2    |
        [csa dummy]--[lp]+ inn               -> [squarer] x2 -> [loop_filter]  |
                     v                   -> [error_ota] -> vctrl           |
   [gm_input] -> [biquad1] -> [biquad2] -> outp/outn    [well_bias] -> vwell
        every pull-up PMOS well on vwell, every node a cap_bank on t4..t0
```

Every block is a transistor netlist. The master integrator and biquad 1 are drawn in Magic. The whole-chain rows simulate the master extracted, but their benches do not yet list biquad1 as a cell, so they still run biquad 1 from its schematic, while its node values were refitted for the drawn block. The unit is eight master cells, so their gm ratio is 8 at every corner.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| vref | input | 1.25 V | reference for the rail |
| ibias | input | 10 uA into the IP | bias reference |
| vreg | output | 1.25 V | regulated rail, for monitoring |
| det | input | | CSA input, detector side |
| outp, outn | output | rail/2, 200 mV differential at 12 fC | shaper output, 50 fF load each |
| frefp, frefn | input | 5 MHz, 150 mV peak differential, DC from 0.4 to 0.85 V | tuning reference, coupled inside through MIM |
| en | input | 1.25 V logic | loop enable, low holds the trim point |
| t4 to t0 | input | 1.25 V logic | trim code, static |
| vctrl | analog | 0 to 1.25 V | loop capacitor node |
| vwell | output | vreg less 0 to 0.4 V | tuned n-well |

## Blocks

| File | Block |
|---|---|
| circuits/regulator.sp | 1.25 V regulator, HV PMOS pass device as the Miller second stage, 25 pF on the rail |
| circuits/bias.sp | ibias mirrored to nbias, pbias and the HV lines |
| circuits/csa.sp | cascoded inverter CSA with split-gate input PMOS and a following-gate PMOS reset, instanced as the main and the dummy |
| circuits/dummy_filter.sp | rhigh and MIM low-pass of the dummy CSA, 157 kHz at tt |
| circuits/gm_unit.sp, gm_input.sp | Nauta transconductor unit and the input transconductor of biquad 1 |
| circuits/cap_bank.sp, cmfb.sp | 5-bit MIM trim bank and common-mode feedback inverter |
| circuits/biquad1.sp, biquad2.sp, shaper.sp | Bessel biquads and the shaper |
| circuits/master_int.sp | damped master integrator |
| circuits/sq_buffer.sp, squarer.sp, loop_filter.sp, error_ota.sp, well_bias.sp, tuning.sp | tuning loop, with the reference coupled through matched MIM onto a trip-point bias |
| circuits/linphaseshaper.sp | top |
| layout/gm_unit.tcl, cap_bank.tcl, master_int.tcl | Magic scripts of the unit, the bank and the master integrator |
| layout/gm_input.tcl, cmfb.tcl, biquad1.tcl | Magic scripts of biquad 1 and its own cells |

## Results

Unless a line says otherwise, each figure comes from `signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0`. The chain runs master_int extracted (capacitance only) and every other block, biquad 1 included, from its schematic, since the command benches do not list biquad1 among their cells. The sources changed between runs, so a figure belongs to the run named with it. Rows that are not met are listed in `signoff/pending` with their reason, and `make check` judges every row, the mismatch rows included.

| Row | Figure | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| f3db | locked.f3db_mhz | 37.6 to 42.4 MHz | 48.0 | | | pending |
| group_delay | locked.gd_dev_pct | at most 5 % | 11.5 | | | pending |
| power | main.power_mw | at most 4 mW, tt | 3.13 | | | |
| pulse_typical | main.peak_mv | 150 to 260 mV, tt | 211.3 | | | |
| pulse_corners | main.peaking_ns | 10 to 25 ns | 18.2 | | | |
| enc | enc.enc_e | at most 250 e- | 213 | 225 | 232 | |
| linearity | linearity.inl_pct | at most 2 % | 1.72 | 0.51 | 3.24 | pending |
| cmfb_pm | cmfb_loop.pm_deg | at least 45 deg | | 79.9 | 68.5 | |
| startup | startup.settle_us | at most 20 us | 1.78 | 3.26 | 1.65 | |
| tuning_acquire (project) | tuning_loop.acquire_us | at most 20 us | 7.65 | 7.84 | 11.75 | |
| master_ratio (project) | gm_unit.master_ratio, sigma over mean | at most 2 % | 2.65 (30 samples) | 3.3 (10) | 1.95 (10) | pending |
| master_ugf (master_int) | master.ugf_err_pct | at most 6 % | 0.40 | | 4.18 (worst) | |
| biquad1_q (biquad1) | biquad1.q | 0.496 to 0.548 | 0.557 | 0.570 | 0.542 | pending |

After the refit every shaper node tracks the master within 0.4 % from code 0 to 31, and the non-MIM fractions are 54.0 % (node 1), 56.1 % (node 2), 53.6 % (node 3), 53.8 % (node 4) and 54.1 % (master) at tt, from a scratch sum of the extracted and schematic capacitances. Node 2 holds 1.104 of the master node where the first design had 0.817, because its unit gates and drawn tracks alone exceed that.

Where to read each figure:
- f3db and group_delay come from `locked` at tt, with the node values refitted for the drawn biquad 1 but biquad 1 simulated from its schematic. A scratch copy of `locked` that includes the extracted biquad 1 gave 40.13 MHz and 1.40 % at tt (code 14, 236 mV of forward bias), 42.36 MHz and 3.69 % at slow_cold (code 3, 202 mV) and 39.27 MHz and 1.22 % at fast_hot (code 28, 305 mV).
- power, pulse_typical and pulse_corners at tt come from the lock and pulse waveform that `main` wrote at tt, read with the bench's functions before its acquisition runs ended.
- enc comes from `enc`. The fast_hot and first slow_cold runs stopped on the lock-settling check of a 15 us lock, and their figures were read from the runs' own noise and pulse files with the bench's functions. The lock now runs 20 us.
- ENC shares at tt (e- rms): main CSA 149, dummy 48, rail 10.6, signal inverters 114, CMFF and gain-enhancement devices 73, CMFB 46.
- linearity at fast_hot comes from the bench's own pulse files, read the same way after that run stopped on the settling check. The 12 fC peak is 199.8 mV at tt, 213.8 at slow_cold and 182.6 at fast_hot.
- tuning_acquire comes from `tuning_loop` on the buffer-coupled loop. The master locks within -0.44 % (slow_cold), +0.10 % (tt) and +0.62 % (fast_hot) of the 5 MHz point of its own AC sweep.
- startup comes from `startup` with the final CSA.
- master_ratio comes from `gm_unit` with 30 samples at tt and 10 at the other corners. master_ratio is 8.000 at every corner without mismatch.
- master_ugf and biquad1_q come from `signoff run signoff/master_int.toml` and `signoff run signoff/biquad1.toml`, extracted.

The forward-bias limit of `well_bias` stops the well at 404 to 405 mV at all three corners, and it draws nothing from the loop below that (a deck of error_ota and well_bias).

The noise figures are estimates from `.noise`, since ngspice's devices are silent in transient.

The drawn blocks:

| Block | Area (um2) | Check |
|---|---|---|
| master_int | 11,426 | DRC, LVS and pex pass, planted well short caught by LVS |
| biquad1 | 21,189 | DRC, LVS and pex pass |

![master integrator](doc/master_int_layout.png) ![biquad 1](doc/biquad1_layout.png)

The largest node wiring after the redraw is 68 fF a side on the master's outputs, 133 fF on biquad 1's node 1 and 194 fF on its node 2, with at most 11.4 fF between the two sides of a pair. These are sums of the extracted capacitance.

### Crossed corners

The block benches were run once at crossed corners by `make crossings` (`signoff/crossings.toml`, outside CI). The regulator and CSA ran on the sources as of the transient trim search, gm_unit and cmfb_loop on the eight-cell unit before the final CSA and gm_input.

| Bench, figure | slow_cold_3v6 (ss, 3.6 V, 10 C) | fast_hot_3v0 (ff, 3.0 V, 70 C) | ss, bcs passives, 27 C | ff, wcs passives, 27 C |
|---|---|---|---|---|
| regulator, pm_deg | 89.5 | 90.0 | 89.5 | 89.8 |
| csa_loop, pm_deg | 89.0 | 92.9 | 92.4 | 92.0 |
| csa_loop, tau_change_pct | -3.64 | -0.62 | -4.89 | 0.92 |
| cmfb_loop, pm_deg | 73.5 | 64.0 | 68.5 | 69.5 |
| gm_unit, gout_us | 2.69 | 6.44 | 2.72 | 6.34 |

No block stopped working or missed a row at these corners. `tuning_loop` and `startup` were not run at the crossed corners.

## Use

You need `ngspice`, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which must be on your PATH.

| Command | What it does |
|---|---|
| `make` | the whole chain at tt: trim, lock and a 12 fC pulse, printing lock time, peak, peaking time and power |
| `make sim BENCH=gm_unit CORNER=fast_hot` | one bench at one corner |
| `make check` | the test command: pytest, the layouts, then `signoff run` on signoff/linphaseshaper.toml, master_int.toml and biquad1.toml |
| `make records` | the three recorded `locked` runs at tt: master offset, reference DC at 0.45 and 0.8 V |
| `make layout` | the drawn blocks from their Magic scripts, into build/layout |
| `make crossings` | the block benches at the crossed corners, outside CI |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of this first cut.

The command benches (`locked`, `main`, `enc`, `linearity`) are in `measure/benches.py`. Each runs one ngspice session per corner and sample. At 27 C with `en` low it reads the master's gain at 5 MHz from a 2.6 us transient at a trial code, estimates the unity-gain frequency, and predicts the next code from the bank's slope, until the codes above and below 5 MHz are adjacent. It keeps the nearer of the two, which takes two to four transients. It then locks the loop at the corner temperature, for 25 us in `main` and 20 us in the others, which refuse a lock whose well bias still moved by more than 2 mV over its last 3 us. Then it measures with `vctrl` forced to its locked value. `main` also releases `vctrl` at enable from each end of the well range and takes the lock band from forced AC runs over the whole range.

The IP has no clocked logic. The trim code and `en` are static pins, so no logic bench or flow applies.

`.ci/run` took 2957 s on 8 cores in its last run here, in a fresh clone with an empty HOME, most of it the 33 runs of `locked` (about 7 minutes each) and the three of `linearity` (about 25 minutes each). This is a benchmark, not a timed test. It ended in `SIGNOFF OPEN` with the planted case `startup_held_pair` caught.
