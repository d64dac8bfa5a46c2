# linphaseshaper

linphaseshaper is the analog front end of one pixel of a photon-counting CT detector in IHP SG13G2. A charge-sensitive amplifier (CSA) integrates the detector charge, and a fourth-order linear-phase Gm-C filter of Nauta inverter transconductors shapes it with a 40 MHz corner. A 5-bit MIM trim, set once per die at 27 C, removes process. A master-slave loop then holds the corner against temperature by tuning the forward bias of the n-well under every pull-up PMOS of the filter, from 0 to 0.4 V around a 0.2 V trim point. Every inverter runs from a 1.25 V rail that an internal regulator makes from the 3.0 to 3.6 V analog supply.

```
 vdda --> [regulator] --> vreg 1.25 V          frefp/n 5 MHz      en    t4..t0
                                                   |               |       |
 det --> [csa] ------+ inp               [master_int] -> [sq_buffer] x2    |
        [csa dummy]--[lp]+ inn               -> [squarer] x2 -> [loop_filter]  |
                     v                   -> [error_ota] -> vctrl           |
   [gm_input] -> [biquad1] -> [biquad2] -> outp/outn    [well_bias] -> vwell
        every pull-up PMOS well on vwell, every node a cap_bank on t4..t0
```

Every block is a transistor netlist. The master integrator and biquad 1 are drawn in Magic, and every whole-chain bench simulates both extracted (capacitance only). The unit is eight master cells and the master is four, on four times a shaper node's capacitance, so their gm ratio is 2 at every corner.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| vref | input | 1.25 V | reference for the rail |
| ibias | input | 10 uA into the IP | bias reference |
| vreg | output | 1.25 V | regulated rail, for monitoring |
| det | input | | CSA input, detector side. The figures hold for electrons, drawn out of det so that the CSA output rises. With holes the nonlinearity at fast_hot was seen to be larger than the listed figure (datasheet, Detector polarity) |
| outp, outn | output | rail/2, 200 mV differential at 12 fC | shaper output, 50 fF load each |
| frefp, frefn | input | 5 MHz, 150 mV peak differential, DC from 0.4 to 0.85 V | tuning reference, coupled inside through MIM |
| en | input | 1.25 V logic | loop enable, low holds the trim point |
| t4 to t0 | input | 1.25 V logic | trim code, static |
| vctrl | analog | 0 to 1.25 V | loop capacitor node |
| vwell | output | vreg less 0 to 0.4 V once the loop runs, if en was low at power-up | tuned n-well |

## Blocks

| File | Block |
|---|---|
| circuits/regulator.sp | 1.25 V regulator, HV PMOS pass device as the Miller second stage, 25 pF on the rail |
| circuits/bias.sp | ibias mirrored to nbias, pbias and the HV lines |
| circuits/csa.sp | cascoded inverter CSA with split-gate input PMOS and a following-gate PMOS reset, instanced as the main and the dummy |
| circuits/dummy_filter.sp | rhigh and MIM low-pass of the dummy CSA, 157 kHz at tt |
| circuits/gm_unit.sp, gm_input.sp | Nauta transconductor unit and the input transconductor of biquad 1 |
| circuits/cap_bank.sp, cmfb.sp | 5-bit MIM trim bank and common-mode feedback inverter |
| circuits/biquad1.sp, biquad2.sp, shaper.sp | the two biquads (about 43 MHz, Q 0.54 and 62 MHz, Q 1.06, not the Bessel set) and the shaper |
| circuits/master_int.sp | damped master integrator |
| circuits/sq_buffer.sp, squarer.sp, loop_filter.sp, error_ota.sp, well_bias.sp, tuning.sp | tuning loop, with the reference coupled through matched MIM onto a trip-point bias |
| circuits/linphaseshaper.sp | top |
| layout/gm_unit.tcl, cap_bank.tcl, master_int.tcl | Magic scripts of the unit, the bank and the master integrator |
| layout/gm_input.tcl, cmfb.tcl, biquad1.tcl | Magic scripts of biquad 1 and its own cells |
| model/gmc.py, blocks.py, bench.py | model of the locked corner from block simulations, and its `model` bench |
| model/large_signal.py | large-signal model of the shaper for the full linearity curve |

## Results

Unless a line says otherwise, each figure comes from the `signoff run signoff/linphaseshaper.toml` of `.ci/run` on these sources, in a fresh clone. You can rerun one with `signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0`. The chain runs master_int and biquad1 extracted (capacitance only) and every other block from its schematic. Rows that are not met are listed in `signoff/pending` with their reason, and `make check` judges every row, the mismatch rows included.

| Row | Figure | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| f3db | locked.f3db_mhz | 37.6 to 42.4 MHz | 39.48 | 40.12 | 39.33 | met |
| f3db_mismatch | locked.f3db_mhz, 10 samples | 37.6 to 42.4 MHz | 37.74 to 40.55 | 38.12 to 41.78 | 37.93 to 40.28 | met |
| group_delay | locked.gd_dev_pct | at most 5 % | 2.72 | 2.82 | 1.74 | met |
| lock | main.lock_us | at most 20 us | 0.00 | 0.00 | 0.00 | met |
| acquire (project) | main.acquire_us | at most 20 us | 7.89 | 8.28 | 8.11 | met |
| power | main.power_mw | at most 4 mW, tt | 3.09 | | | met |
| pulse_typical | main.peak_mv | 150 to 260 mV, tt | 200.1 | | | met |
| pulse_corners | main.peaking_ns | 10 to 25 ns | 18.4 | 18.8 | 18.4 | met |
| enc | enc.enc_e | at most 250 e- | 216 | 227 | 233 | met |
| linearity | linearity.inl_pct | at most 2 % | 1.42 | 0.25 | 2.98 | pending |
| regulator_pm | regulator.pm_deg | at least 45 deg | 89.5 | 89.5 | 90.0 | met |
| csa_pm | csa_loop.pm_deg | at least 45 deg | 91.8 | 90.0 | 94.6 | met |
| cmfb_pm | cmfb_loop.pm_deg | at least 45 deg | 77.6 | 83.1 | 73.2 | met |
| startup | startup.settle_us, after a 10 us supply ramp | at most 20 us | 1.88 | 3.16 | 1.66 | met |
| tuning_acquire (project) | tuning_loop.acquire_us | at most 20 us | 6.70 | 9.05 | 7.87 | met |
| master_ratio (project) | gm_unit.master_ratio, sigma over mean | at most 2 % | 1.54 (30 samples) | 2.22 (10) | 1.33 (10) | met at tt and fast_hot, slow_cold pending |
| master_ugf (master_int) | master.ugf_err_pct | at most 6 % | 1.20 | 1.61 | 3.50 | met |
| biquad1_q (biquad1) | biquad1.q | 0.496 to 0.548 | 0.505 | 0.497 | 0.510 | met |
| model_agreement | model.agree_pct | at most 3 % | 0.26 | 0.77 | 0.25 | met |

The stretch rows, which gate nothing: f3db_stretch is met at every corner, and enc_stretch (180 e-) is missed at every corner.

The locked corner spreads 2.0 % over the three corners, with codes 13, 3 and 28 and 178, 205 and 290 mV of forward bias at tt, slow_cold and fast_hot. Each integrator node's dummy gate load hangs from its node through rppd (3.4, 3.5 and 3.0 kOhm on nodes 1, 3 and 4). The units' lag and the nodes' loss move over process, so the slow_cold integrators sat about 2.5 degrees behind those of fast_hot at 40 MHz, and the series RC's loss, which is largest where the dummy is the largest part of the node, offsets that. The master's fixed plate holds the shaper nodes' share, so the node ratios are the same at every code.

The shaper's poles are not the fourth-order Bessel set. Biquad 1's node 2 carries about 535 fF of unit gates, drains and drawn tracks, where a Bessel node 2 may carry about 325 fF, so the poles were fitted round it: the `model` bench puts biquad 1 at 43.3 MHz with Q 0.538 and biquad 2 at 62.3 MHz with Q 1.06 at tt. The second biquad sets the 40 MHz corner and a flat group delay. A biquad 1 with its damping on node 1 met biquad1_q and the INL row, but it sat near 50 MHz with Q 0.50 and no biquad 2 gave both a flat delay and a centred corner at all three corners, so it was not kept (doc/failures.md). Against an ideal Bessel shaper of the same corner with a 50 ns CSA decay, the 12 fC pulse peaks 18.1 ns after the charge against the ideal's 16.9 ns, and it is 49.0 ns wide at half its peak against 43.6 ns (`make plots`, from the `linearity` run at tt).

Where to read each figure:
- f3db, group_delay, the codes and the forward bias come from `locked`, which also prints `master_unity_mhz`, the master's unity-gain frequency at the forced lock with the reference as the only AC source, and `tracking_pct`, the corner over eight times that frequency, less 1. Over the 30 mismatch samples of f3db_mismatch, the master reads -0.3 to +1.5 % (tt), -0.7 to +1.0 % (slow_cold), -0.3 to +2.3 % (fast_hot) of 5 MHz and the tracking -5.5 to +1.6 % at tt, -4.2 to +5.2 % at slow_cold, -5.2 to -0.4 % at fast_hot. The tracking's sigma (2.2, 2.8 and 1.6 %) is mostly the shaper's own spread, since the unit-to-master ratio gives about 1.5 % of it, and sample 4 is the lowest die at every corner. The forward bias stays within 179 to 348 mV, clear of both ends of the well range. The group-delay deviation reaches 21.7, 14.3 and 15.0 % at tt, slow_cold and fast_hot over the samples, from the sweep's lowest points. The group_delay row holds the nominal circuit only.
- lock, acquire, power, pulse_typical and pulse_corners come from `main`. The 12 fC peak is 200.1, 212.1 and 187.9 mV at tt, slow_cold and fast_hot, the power is 1.85 and 5.29 mW at slow_cold and fast_hot (the row holds at tt only), and the pulse's level 1 us after its peak is -0.018, -0.018 and -0.001 % of the peak.
- enc comes from `enc`. ENC shares at tt (e- rms): main CSA 151, dummy 50, rail 10.6, signal inverters 96, CMFF and gain-enhancement devices 64, CMFB 39, tuning loop 3.6.
- linearity comes from `linearity`. The 12 fC peak is 198.3, 208.9 and 182.9 mV at tt, slow_cold and fast_hot.
- regulator_pm, csa_pm, cmfb_pm, startup, tuning_acquire and the block figures come from the block decks. The master locks within +0.05 % (tt), -0.41 % (slow_cold) and +0.36 % (fast_hot) of the 5 MHz point of its own AC sweep (`tuning_loop`).
- master_ratio comes from `gm_unit` with 30 samples at tt and 10 at the other corners. master_ratio is 2.000 at every corner without mismatch.
- master_ugf and biquad1_q come from `signoff run signoff/master_int.toml` and `signoff run signoff/biquad1.toml`, extracted.
- model_agreement comes from `model`. The model's corner is 39.59, 40.43 and 39.24 MHz against the transistors' 39.48, 40.12 and 39.33 MHz. Its own trim picks codes 14, 4 and 28 where the chain's AC search picks 13, 3 and 28, so its well bias differs, and that difference was not traced.
- `make trim-compare` runs the AC and the transient trim searches on every corner and sample of f3db_mismatch. They chose the same code on 27 of 33 dice. The other six differ by one code at near-ties, where the transient search reads every code 0.3 to 1.6 % high because it assumes a master DC gain of 8 (the master has 4.4 to 6.6). This record was run on the sources before the loop and shaper changes of R26 and R32 (doc/design_review.rst).
- With a 5 mV source at the master's input (`make records`, on the same earlier sources) the AC search picks code 14 and the chain locks at 39.175 MHz, against 39.279 MHz without it.

The `model` bench predicts the locked corner from simulations of the blocks alone, each with the netlist that the chain uses, so master_int and biquad1 are extracted. It finds the trim code from the master integrator's gain at 5 MHz and at 100 kHz at every code (27 C, 0.2 V of forward bias), which gives its unity-gain frequency with its own DC gain, and the well bias at lock from the gain at 5 MHz over the well range at the corner temperature, corrected by the squarer pair's amplitude error. Each biquad alone then gives its node admittances at that bias, from a test current into each node, and its transfer with the next stage as load. The cascade of the two biquads is the model's shaper. The model also prints each node's capacitance and its non-MIM part, each biquad's f0 and Q at 10 and 40 MHz, the unit's gm and tuning slope, and ENC from `.noise` of the CSA pair and the biquads through its own shaped pulse. The same bench runs the transistor `locked` deck and prints `agree_pct`. The datasheet gives the model's figures and its records over temperature and charge. With the master at twice its ratio (the planted fault `master_ratio`), the model predicted code 31, the well at its 0 V clamp and 23.42 MHz at tt, where the transistors read 23.45 MHz, on the sources before the loop and shaper changes of R26 and R32 (doc/design_review.rst).

The planted faults are patches in tests/faults that signoff applies to a copy of the project, where the named check must then fail. The figures in the last column come from signoff's fault run of `.ci/run` on these sources.

| Fault | Configuration | Slip | Check that must fail |
|---|---|---|---|
| startup_held_pair | linphaseshaper | the first shaper node pair held at the rail during start-up only | startup (30 us at every corner, still out of range at the end of the 40 us run) |
| gm_no_latch | linphaseshaper | the unit's gain-enhancement pair drawn at 0.36/0.72 um for 0.3/0.6 um, schematic and layout | gm_no_latch (gout -5.4 to -0.9 uS over 10 samples at each corner) |
| master_ratio | linphaseshaper | the master's signal devices drawn with eight fingers, the unit's gm on the master's four banks | f3db (24.18, 19.88 and 33.32 MHz at tt, slow_cold and fast_hot) |
| well_short | master_int | the vreg guard well drawn into the tuned n-well | lvs |

The whole-chain benches integrate with the trapezoidal rule at steps of at most 4 ns. Every bench runs ngspice's KLU solver with `rshunt=1e12`, 1 pA/V from every node to ground. That settles the bottom plates of open bank bits at the 0 V that their switches' leakage gives, where KLU alone stopped on a pseudo-transient operating point. `enc` switches to the Sparse solver for its noise run, which KLU does not support.

Once the loop runs, the forward-bias limit of `well_bias` stops the well at 404 to 405 mV at all three corners, and it draws nothing from the loop below that (a deck of error_ota and well_bias, schematic). It acts through the error OTA, so it does not limit the forward bias while en is high during power-up, and en must be held low while the supply comes up (datasheet, Enable and lock).

The noise figures are estimates from `.noise`, since ngspice's devices are silent in transient.

The drawn blocks:

| Block | Area (um2) | Check |
|---|---|---|
| master_int | 36,555 | DRC, LVS and pex pass, planted well short caught by LVS |
| biquad1 | 21,317 | DRC, LVS and pex pass |

![master integrator](doc/master_int_layout.png) ![biquad 1](doc/biquad1_layout.png)

Before the dummy resistors were drawn, the largest node wiring was 68 fF a side on the master's outputs, 133 fF on biquad 1's node 1 and 194 fF on its node 2, with at most 11.4 fF between the two sides of a pair. These are sums of the extracted capacitance, and they were not summed again after the resistors were added. The four-cell master's outputs carry 164 fF a side, most of it along its four banks (the extracted netlist of `signoff run signoff/master_int.toml`).

### Crossed corners

The block benches were run once at the crossed corners with `signoff/crossings.toml` (`make crossings`, outside CI) on these sources, gm_unit, tuning_loop and startup with the four-cell master_int and biquad1 extracted as in the main configuration. csa_loop, cmfb_loop and gm_unit feed their rail at `vref`, so the supply of a crossed corner does not reach them and their figures equal those of the corner with the same process, temperature and passives.

| Bench, figure | slow_cold_3v6 (ss, 3.6 V, 10 C) | fast_hot_3v0 (ff, 3.0 V, 70 C) | ss, bcs passives, 27 C | ff, wcs passives, 27 C |
|---|---|---|---|---|
| regulator, pm_deg | 89.5 | 90.0 | 89.5 | 89.8 |
| csa_loop, pm_deg | 90.0 | 94.6 | 94.3 | 93.1 |
| csa_loop, tau_change_pct | -0.23 | 0.65 | -0.52 | 1.42 |
| cmfb_loop, pm_deg | 83.1 | 73.2 | 77.9 | 78.8 |
| gm_unit, gout_us | 2.69 | 6.44 | 2.72 | 6.34 |
| tuning_loop, acquire_us (code) | 9.05 (3) | 7.87 (28) | 7.29 (4) | 9.55 (23) |
| startup, settle_us | 2.87 | 1.55 | 1.79 | 2.17 |

No block stopped working or missed a row at these corners.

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
| `make trim-compare` | the AC and the transient trim searches on every corner and mismatch sample of f3db_mismatch, into build/records/trim.log |
| `make model-linearity` | after `make model-runs`, the large-signal model's peak against charge from 0.5 to 12 fC at each corner, into build/records/linearity |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of these sources.

The command benches (`locked`, `main`, `enc`, `linearity`) are in `measure/benches.py`. Each runs one ngspice session per corner and sample. At 27 C with `en` low it reads the frequency where the master's gain falls through 1 from an AC run with the reference as the only AC source, predicts the next code from the bank's slope, and stops once the codes above and below 5 MHz are adjacent, keeping the nearer of the two. It then locks the loop at the corner temperature for 25 us and refuses a lock whose well bias still moved by more than 2 mV over its last 3 us. Then it measures with `vctrl` forced to its locked value and, in each AC run, only the AC source of the path that it reads. `main` also releases `vctrl` at enable from each end of the well range and takes the lock band from forced AC runs over the whole range.

The IP has no clocked logic. The trim code and `en` are static pins, so no logic bench or flow applies.

`.ci/run` on commit 2c3bf3c, in a fresh clone with an empty HOME on 8 cores and nothing else running, took 3976 s and ended with SIGNOFF OPEN for linphaseshaper (linearity and master_ratio_corners at slow_cold pending) and SIGNOFF PASS for master_int and biquad1. The rows of signoff/linphaseshaper.toml took 2958 s and the planted faults 869 s, over the 30 minutes that the specification aims at. The time of the latest run stands in signoff/pending. The rows are bound by total CPU, about 20,000 CPU-seconds, more than half of it in the 33 runs of `locked`, one for each corner and mismatch sample, each a 25 us lock after the trim search. A shorter lock from a predicted start was refused by its own settle test at every corner (doc/design_review.rst, R31). This is a benchmark, not a timed test.
