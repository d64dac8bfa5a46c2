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

Every block is a transistor netlist, and the whole chain trims, locks and shapes a 12 fC pulse at all three corners. At tt every row that the specification sets is met except ENC and linearity. The master's gm ratio to the shaper unit still moves over process, so the locked corner misses at slow_cold and fast_hot.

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

## Results

Every figure below comes from the schematic, run by `signoff sim signoff/linphaseshaper.toml BENCH --corner tt,slow_cold,fast_hot --samples 0`. The mismatch rows (`f3db_mismatch`, `gm_no_latch`) are judged by `make check`. Rows that are not met are listed in `signoff/pending` with their reason.

| Row | Figure | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| f3db | locked.f3db_mhz | 37.6 to 42.4 MHz | 40.29 | 44.23 | 36.89 | pending |
| group_delay | locked.gd_dev_pct | at most 5 % | 1.48 | 2.07 | 5.12 | pending |
| lock | main.lock_us | at most 20 us | 0 | 24 | 24 | pending |
| acquire (project) | main.acquire_us | at most 20 us | 5.0 | 24 | 24 | pending |
| power | main.power_mw | at most 4 mW, tt | 3.90 | 2.38 | 6.13 | met |
| pulse_typical | main.peak_mv | 150 to 260 mV, tt | 154.7 | 190.7 | 118.4 | met |
| pulse_corners | main.peaking_ns | 10 to 25 ns | 17.5 | 16.8 | 18.2 | met |
| enc | enc.enc_e | at most 250 e- | 270 | 248 | 336 | pending |
| linearity | linearity.inl_pct | at most 2 % | 3.36 | 3.16 | 3.64 | pending |
| regulator_pm | regulator.pm_deg | at least 45 deg | 89.5 | 89.5 | 90.0 | met |
| csa_pm | csa_loop.pm_deg | at least 45 deg | 90.3 | 88.7 | 92.7 | met |
| cmfb_pm | cmfb_loop.pm_deg | at least 45 deg | 84.0 | 96.6 | 69.3 | met |
| startup | startup.settle_us | at most 20 us | 2.06 | 4.28 | 1.75 | met |
| tuning_acquire (project) | tuning_loop.acquire_us | at most 20 us | 12.2 | 24 | 8.5 | pending |
| model_agreement | model.agree_pct | at most 3 % | no run | no run | no run | pending, model not written |

Over the 10 mismatch samples of `make check`, every sample of `locked` trims to code 31 and misses `f3db_mismatch`. The samples lock at 26.8 to 31.2 MHz at tt, 16.7 to 20.6 MHz at slow_cold and 35.6 to 39.0 MHz at fast_hot. Their trim search is misled by the AC analysis described under the records below. `master_dc_mv` reaches 112.6 mV at fast_hot (sample 8), above the 100 mV that R2 allows.

The trim code and the locked well bias of `locked` are 13 and 198 mV at tt, 0 and 320 mV at slow_cold, and 31 and 70 mV at fast_hot. At slow_cold the well clamp stops the forward bias near 321 mV, short of the 0.4 V end. The master's DC output is below 0.01 mV at every corner without mismatch. The well ripple after lock is 0.75 mV at tt and the shaper's differential output before the pulse is 0.002 mV.

The `enc` bench splits the output noise of `.noise` into shares, each given in electrons:

| Share (e- rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| main CSA | 161 | 152 | 191 |
| dummy CSA and its low-pass | 51 | 34 | 76 |
| regulator and bias | 9.7 | 9.6 | 10.4 |
| shaper signal inverters | 150 | 132 | 197 |
| CMFF loads and gain-enhancement pairs | 109 | 113 | 120 |
| CMFB inverters | 97 | 84 | 129 |
| rest of the shaper, tuning loop, bench | 13 | 5 | 18 |
| total | 270 | 248 | 336 |

The noise figures are estimates from `.noise`, since ngspice's devices are silent in transient. The output carries 2.65 uV per electron at tt.

Three recorded runs at tt (`make records`) check the reference interface. With the reference's DC at 0.45 V and at 0.8 V the locked corner is 40.292 MHz, the same as at 0.625 V to five digits. With a bench-only 5 mV source at the master's input the run trims to code 31 and locks at 28.8 MHz. With the code held at 13 the same offset moves the lock by -0.06 % in a transient. The difference comes from the trim search, whose AC analysis misreads the master once the operating point is not symmetric (see `doc/failures.md`). This record is open.

With the first shaper node pair started at 1.25 V by `.ic`, the `startup` deck at tt still settled in 5.5 us, so the circuit recovers from that state. The planted case `startup_held_pair` holds that pair at the rail in the transient only, and `startup` then reports the whole window of 30 us.

## Use

You need `ngspice`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which must be on your PATH.

| Command | What it does |
|---|---|
| `make` | the whole chain at tt: trim, lock and a 12 fC pulse, printing lock time, peak, peaking time and power |
| `make sim BENCH=gm_unit CORNER=fast_hot` | one bench at one corner |
| `make check` | the test command: pytest, then `signoff run signoff/linphaseshaper.toml` whole |
| `make records` | the three recorded `locked` runs at tt: master offset, reference DC at 0.45 and 0.8 V |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of this first cut.

The command benches (`locked`, `main`, `enc`, `linearity`) are in `measure/benches.py`. Each runs one ngspice session per corner and sample. At 27 C with `en` low it reads the master's gain at 5 MHz from a 2.6 us transient at a trial code, estimates the unity-gain frequency, and predicts the next code from the bank's slope, until the codes above and below 5 MHz are adjacent. It keeps the nearer of the two, which takes two to four transients. It then locks the loop at the corner temperature, for 25 us in `main` and 20 us in the others, which refuse a lock whose well bias still moved by more than 2 mV over its last 3 us. Then it measures with `vctrl` forced to its locked value. `main` also releases `vctrl` at enable from each end of the well range and takes the lock band from forced AC runs over the whole range.

The IP has no clocked logic. The trim code and `en` are static pins, so no logic bench or flow applies.

`.ci/run` took 2957 s on 8 cores in its last run here, in a fresh clone with an empty HOME, most of it the 33 runs of `locked` (about 7 minutes each) and the three of `linearity` (about 25 minutes each). This is a benchmark, not a timed test. It ended in `SIGNOFF OPEN` with the planted case `startup_held_pair` caught.
