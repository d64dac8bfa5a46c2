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

Every block is a transistor netlist. The master integrator and biquad 1 are drawn in Magic, and every whole-chain bench simulates both extracted (capacitance only). The unit is eight master cells, so their gm ratio is 8 at every corner.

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
| circuits/biquad1.sp, biquad2.sp, shaper.sp | the two biquads (about 41 MHz, Q 0.54 and 59 MHz, Q 1.15, not the Bessel set) and the shaper |
| circuits/master_int.sp | damped master integrator |
| circuits/sq_buffer.sp, squarer.sp, loop_filter.sp, error_ota.sp, well_bias.sp, tuning.sp | tuning loop, with the reference coupled through matched MIM onto a trip-point bias |
| circuits/linphaseshaper.sp | top |
| layout/gm_unit.tcl, cap_bank.tcl, master_int.tcl | Magic scripts of the unit, the bank and the master integrator |
| layout/gm_input.tcl, cmfb.tcl, biquad1.tcl | Magic scripts of biquad 1 and its own cells |
| model/gmc.py, blocks.py, bench.py | model of the locked corner from block simulations, and its `model` bench |
| model/large_signal.py | large-signal model of the shaper for the full linearity curve |

## Results

Unless a line says otherwise, each figure comes from `signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0` on these sources. The chain runs master_int and biquad1 extracted (capacitance only) and every other block from its schematic. Rows that are not met are listed in `signoff/pending` with their reason, and `make check` judges every row, the mismatch rows included.

| Row | Figure | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| f3db | locked.f3db_mhz | 37.6 to 42.4 MHz | 39.28 | 40.80 | 38.72 | met |
| f3db_mismatch | locked.f3db_mhz, 10 samples | 37.6 to 42.4 MHz | 36.28 to 40.49, 1 out | 37.26 to 42.82, 3 out | 36.25 to 39.98, 1 out | pending |
| group_delay | locked.gd_dev_pct | at most 5 % | 1.55 | 3.69 | 1.35 | met |
| lock | main.lock_us | at most 20 us | 0 | 0 | 2.55 | met |
| acquire (project) | main.acquire_us | at most 20 us | 7.70 | 6.37 | 10.94 | met |
| power | main.power_mw | at most 4 mW, tt | 3.06 | | | met |
| pulse_typical | main.peak_mv | 150 to 260 mV, tt | 202.0 | | | met |
| pulse_corners | main.peaking_ns | 10 to 25 ns | 19.2 | 19.6 | 18.6 | met |
| enc | enc.enc_e | at most 250 e- | 212 | 221 | 231 | met |
| linearity | linearity.inl_pct | at most 2 % | 1.38 | 0.20 | 2.87 | pending |
| regulator_pm | regulator.pm_deg | at least 45 deg | 89.5 | 89.5 | 90.0 | met |
| csa_pm | csa_loop.pm_deg | at least 45 deg | 91.8 | 90.0 | 94.6 | met |
| cmfb_pm | cmfb_loop.pm_deg | at least 45 deg | 73.6 | 79.9 | 68.5 | met |
| startup | startup.settle_us | at most 20 us | 1.95 | 3.18 | 1.67 | met |
| tuning_acquire (project) | tuning_loop.acquire_us | at most 20 us | 7.64 | 6.43 | 10.73 | met |
| master_ratio (project) | gm_unit.master_ratio, sigma over mean | at most 2 % | 1.86 (30 samples) | 2.87 (10) | 1.62 (10) | met at tt, pending at slow_cold |
| master_ugf (master_int) | master.ugf_err_pct | at most 6 % | 0.24 | 0.12 | 2.90 | met |
| biquad1_q (biquad1) | biquad1.q | 0.496 to 0.548 | 0.557 | 0.570 | 0.542 | pending |
| model_agreement | model.agree_pct | at most 3 % | 0.11 | 0.78 | 0.56 | met |

The stretch rows, which gate nothing, miss: f3db_stretch at fast_hot (38.72 against 38.8 MHz) and enc_stretch (180 e-) at every corner.

The locked corner sits 2.9 % or more inside its window at every corner: the codes are 14, 4 and 29 at tt, slow_cold and fast_hot, with 197, 229 and 317 mV of forward bias. The chain read 5.5 % higher at slow_cold than at tt for the same master, with more group-delay deviation, so the master's fixed plate is 15.5 fF below the shaper nodes' share. That moved the corner by -2.1 % at tt, -3.6 % at slow_cold and -1.4 % at fast_hot, more where the code is low (see doc/failures.md).

The shaper nodes track one another within 0.4 % from code 0 to 31, and their non-MIM fractions are 54.0 % (node 1), 56.1 % (node 2), 53.6 % (node 3) and 53.8 % (node 4) at tt, from a scratch sum of the extracted and schematic capacitances. The master node carries 55 % with its smaller plate. Node 2 holds 1.104 of the master's share where the first design had 0.817, because its unit gates and drawn tracks alone exceed that.

Where to read each figure:
- f3db, group_delay, the codes and the forward bias come from `locked`. f3db_mismatch comes from `signoff sim signoff/linphaseshaper.toml locked --corner CORNER --samples 10` at each corner. Over those samples the group-delay deviation reads up to 6.9 % at tt, 10.4 % at slow_cold and 5.2 % at fast_hot, In sample 1 at tt, the one whose curve was read, it comes from a doublet below 1 MHz: the delay is 9.30 ns at 100 kHz and 9.65 ns at 1 MHz. The group_delay row holds the nominal circuit only. Two fast_hot samples lock at the well limit, at codes 30 and 31.
- lock, acquire, power, pulse_typical and pulse_corners come from `main`. The 12 fC peak is 202.0 mV at tt, 214.8 at slow_cold and 185.4 at fast_hot, and the power is 1.84 mW at slow_cold and 5.25 mW at fast_hot (the row holds at tt only).
- enc comes from `enc`. ENC shares at tt (e- rms): main CSA 149, dummy 49, rail 10.4, signal inverters 94, CMFF and gain-enhancement devices 63, CMFB 39, other shaper devices 76, tuning loop 4.0.
- linearity comes from `linearity`. The 12 fC peak is 199.7 mV at tt, 212.3 at slow_cold and 183.6 at fast_hot.
- regulator_pm, csa_pm, cmfb_pm, startup, tuning_acquire and the block figures come from one `signoff sim signoff/linphaseshaper.toml regulator csa_loop cmfb_loop gm_unit tuning_loop startup --corner CORNER --samples 0` at each corner. The master locks within +0.10 % (tt), -0.41 % (slow_cold) and +0.56 % (fast_hot) of the 5 MHz point of its own AC sweep (`tuning_loop`).
- master_ratio comes from `gm_unit` with 30 samples at tt and 10 at the other corners, in the `signoff run signoff/linphaseshaper.toml` of `.ci/run` on these sources. On the Sparse solver, before the change of solver below, the same samples had read 2.65, 3.3 and 1.95 %; the cause of that change was not traced. master_ratio is 8.000 at every corner without mismatch.
- master_ugf and biquad1_q come from `signoff run signoff/master_int.toml` and `signoff run signoff/biquad1.toml`, extracted.
- model_agreement comes from `model` (`make model-runs`). The model's corner is 39.32, 41.12 and 38.50 MHz against the transistors' 39.28, 40.80 and 38.72 MHz.
- `make records` at tt: with the reference's DC at 0.45 V and at 0.8 V the locked corner is 39.279 MHz, the same as at 0.625 V to five digits; a 5 mV source at the master's input moves it to 39.174 MHz, -0.27 %.

The `model` bench predicts the locked corner from simulations of the blocks alone, each with the netlist that the chain uses, so master_int and biquad1 are extracted. It finds the trim code from the master integrator's gain at 5 MHz at every code (27 C, 0.2 V of forward bias) and the well bias at lock from the same gain over the well range at the corner temperature, corrected by the squarer pair's amplitude error. Each biquad alone then gives its node admittances at that bias, from a test current into each node, and its transfer with the next stage as load. The cascade of the two biquads is the model's shaper. The model also prints each node's capacitance and its non-MIM part, each biquad's f0 and Q, the unit's gm and tuning slope, and ENC from `.noise` of the CSA pair and the biquads through its own shaped pulse. The same bench runs the transistor `locked` deck and prints `agree_pct`. The datasheet gives the model's figures and its records over temperature and charge. With the master at twice its ratio (the planted fault `master_ratio`), the model predicts code 31, the well at its 0 V clamp and 23.42 MHz at tt, where the transistors read 23.45 MHz.

The planted faults are patches in tests/faults that signoff applies to a copy of the project, where the named check must then fail:

| Fault | Configuration | Slip | Check that must fail |
|---|---|---|---|
| startup_held_pair | linphaseshaper | the first shaper node pair held at the rail during start-up only | startup |
| gm_no_latch | linphaseshaper | the unit's gain-enhancement pair drawn at 0.36/0.72 um for 0.3/0.6 um, schematic and layout | gm_no_latch (gout -5.4 to -0.9 uS over 10 samples at each corner, in signoff's fault run) |
| master_ratio | linphaseshaper | the master's signal devices drawn with two fingers, a quarter of the unit | f3db (23.45, 18.87 and 32.71 MHz at tt, slow_cold and fast_hot, in signoff's fault run) |
| well_short | master_int | the vreg guard well drawn into the tuned n-well | lvs |

The whole-chain benches integrate with the trapezoidal rule at steps of at most 4 ns (2 ns in `main`'s lock, which carries its pulse). Every bench runs ngspice's KLU solver with `rshunt=1e12`, 1 pA/V from every node to ground. That settles the bottom plates of open bank bits at the 0 V that their switches' leakage gives, where KLU alone stopped on a pseudo-transient operating point. `enc` switches to the Sparse solver for its noise run, which KLU does not support.

The forward-bias limit of `well_bias` stops the well at 404 to 405 mV at all three corners, and it draws nothing from the loop below that (a deck of error_ota and well_bias).

The noise figures are estimates from `.noise`, since ngspice's devices are silent in transient.

The drawn blocks:

| Block | Area (um2) | Check |
|---|---|---|
| master_int | 11,426 | DRC, LVS and pex pass, planted well short caught by LVS |
| biquad1 | 20,948 | DRC, LVS and pex pass |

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

The datasheet, for a designer who places the IP in a pixel, is doc/datasheet.md.

You need `ngspice`, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which must be on your PATH.

| Command | What it does |
|---|---|
| `make` | the whole chain at tt: trim, lock and a 12 fC pulse, printing lock time, peak, peaking time and power |
| `make sim BENCH=gm_unit CORNER=fast_hot` | one bench at one corner |
| `make check` | the test command: pytest, the layouts, then `signoff run` on signoff/linphaseshaper.toml, master_int.toml and biquad1.toml |
| `make records` | the three recorded `locked` runs at tt: master offset, reference DC at 0.45 and 0.8 V |
| `make layout` | the drawn blocks from their Magic scripts, into build/layout |
| `make crossings` | the block benches at the crossed corners, outside CI |
| `make power` | the power by block and the well current at tt, from a `locked` run with current probes in a bench-only copy of the top |
| `make datasheet-runs` | `main`, `locked`, `enc` and `linearity` at the three corners, into build/datasheet, for the datasheet and `make plots` |
| `make model-runs` | the `model` bench at the three corners, into build/model, for the datasheet and `make plots` |
| `make model-temperature` | after `make model-runs`, the model's tuning range and locked corner at 10, 27, 50 and 70 C on each corner's process, into build/records/temperature |
| `make model-linearity` | after `make model-runs`, the large-signal model's peak against charge from 0.5 to 12 fC at each corner, into build/records/linearity |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of this first cut.

The command benches (`locked`, `main`, `enc`, `linearity`) are in `measure/benches.py`. Each runs one ngspice session per corner and sample. At 27 C with `en` low it reads the master's gain at 5 MHz from a 2.6 us transient at a trial code, estimates the unity-gain frequency, and predicts the next code from the bank's slope, until the codes above and below 5 MHz are adjacent. It keeps the nearer of the two, which takes two to four transients. It then locks the loop at the corner temperature, for 25 us in `main` and 20 us in the others, which refuse a lock whose well bias still moved by more than 2 mV over its last 3 us. Then it measures with `vctrl` forced to its locked value. `main` also releases `vctrl` at enable from each end of the well range and takes the lock band from forced AC runs over the whole range.

The IP has no clocked logic. The trim code and `en` are static pins, so no logic bench or flow applies.

`.ci/run` took 2731 s on 8 cores in its last recorded run, in a fresh clone with an empty HOME. Of that, the `signoff run` rows of linphaseshaper took 2180 s and its three planted faults 438 s. Most of the rows' time is the 33 runs of `locked`, one for each corner and mismatch sample, and the `model` bench adds a `locked` run and about two minutes of block decks at each corner. One `locked` run takes about 3.5 minutes alone with KLU and trapezoidal steps of at most 4 ns. This is a benchmark, not a timed test. That run passed; its log was not kept.
