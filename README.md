# linphaseshaper

linphaseshaper is the analog front end of one pixel of a photon-counting CT detector in IHP SG13G2. A charge-sensitive amplifier (CSA) integrates the detector charge, and a fourth-order Bessel Gm-C filter of Nauta inverter transconductors shapes it with a 40 MHz corner. A 5-bit MIM trim, set once per die at 27 C, removes process. A master-slave loop then holds the corner against temperature by tuning the forward bias of the n-well under every pull-up PMOS of the filter, from 0 to 0.4 V around a 0.2 V trim point. Every inverter runs from a 1.25 V rail that an internal regulator makes from the 3.0 to 3.6 V analog supply.

```
 vdda --> [regulator] --> vreg 1.25 V          frefp/n 5 MHz      en    t4..t0
                                                   |               |       |
 det --> [csa] ------+ inp               [master_int] -> [sq_buffer] x2    |
        [csa dummy] -+ inn               -> [squarer] x2 -> [loop_filter]  |
                     v                   -> [error_ota] -> vctrl           |
   [gm_input] -> [biquad1] -> [biquad2] -> outp/outn    [well_bias] -> vwell
        every pull-up PMOS well on vwell, every node a cap_bank on t4..t0
```

The design is a first cut in progress. The shaper path and the tuning loop are written as transistor netlists, and the regulator, bias and CSA are not written yet, so the whole chain does not simulate yet.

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
| frefp, frefn | input | 5 MHz, 150 mV peak differential | tuning reference |
| en | input | 1.25 V logic | loop enable, low holds the trim point |
| t4 to t0 | input | 1.25 V logic | trim code, static |
| vctrl | analog | 0 to 1.25 V | loop capacitor node |
| vwell | output | vreg less 0 to 0.4 V | tuned n-well |

## Blocks

| File | Block | State |
|---|---|---|
| circuits/gm_unit.sp | Nauta transconductor unit with CMFF and gain enhancement | schematic, simulated |
| circuits/gm_input.sp | input transconductor of biquad 1 | schematic, simulated |
| circuits/cap_bank.sp | 5-bit MIM trim bank | schematic |
| circuits/cmfb.sp | common-mode feedback inverter, one per node pair | schematic |
| circuits/biquad1.sp, biquad2.sp, shaper.sp | Bessel biquads and the shaper | schematic |
| circuits/master_int.sp | damped master integrator | schematic, operating point only |
| circuits/sq_buffer.sp, squarer.sp | amplitude buffers and squarers | schematic, simulated |
| circuits/loop_filter.sp, error_ota.sp, well_bias.sp, tuning.sp | loop filter, error integrator, well drive | schematic, operating point only |
| circuits/linphaseshaper.sp | top | schematic, not simulated |
| regulator, bias, csa | | not written |

## Results

Every figure below comes from the schematic. The command is `signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0`. Rows that are not met are listed in `signoff/pending` with their reason.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| gm_no_latch (gm_unit.gout_us) | at least 0.1 uS | 12.8 | 7.37 | 21.5 | pending, bench rail not yet from the regulator |
| f3db, f3db_mismatch, group_delay | 37.6 to 42.4 MHz, 5 % | no run | no run | no run | pending, chain incomplete |
| lock, power, pulse_typical, pulse_corners | 20 us, 4 mW, 150 to 260 mV, 10 to 25 ns | no run | no run | no run | pending, chain incomplete |
| enc, linearity | 250 e-, 2 % | no run | no run | no run | pending, chain incomplete |
| regulator_pm, csa_pm, startup | 45 deg, 45 deg, 20 us | no run | no run | no run | pending, blocks not written |
| cmfb_pm (cmfb_loop.pm_deg, worst node) | at least 45 deg | 84.0 | 96.6 | 69.3 | pending, bench rail not yet from the regulator |
| model_agreement | 3 % | no run | no run | no run | pending, model not written |

Transconductor unit figures from the `gm_unit` bench, schematic, at 0, 0.2 and 0.4 V well forward bias:

| Corner | gm at corner temperature (uS) | gm at 27 C (uS) | input transconductor bow (%) |
|---|---|---|---|
| tt | 189, 208, 230 | 189, 208, 230 | 0.19 |
| slow_cold | 125, 140, 159 | 127, 143, 161 | 1.09 |
| fast_hot | 260, 280, 303 | 264, 285, 311 | 0.90 |

The shaper alone, from `benches/shaper_ac.sp` (schematic, not yet in the sign-off configuration, run through a scratch configuration that lists the shaper leaves), with the well held at 0.2 V forward bias and the code searched at 27 C, gives 40.30 MHz at code 13 (tt), 39.11 MHz at code 1 (slow_cold) and 38.62 MHz at code 31 (fast_hot), with group-delay deviations of 1.40, 1.95 and 4.44 %. These are unlocked figures, and fast_hot already uses the end of the bank.

The squarer pair with equal inputs implies a locked error of 0.73 % rms over 10 mismatch samples at tt (schematic, `benches/squarer_pair.sp` run by plain ngspice with seeds 1 to 10), just over the 0.7 % share of the budget.

## Use

You need `ngspice`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which must be on your PATH.

| Command | What it does |
|---|---|
| `make` | the whole chain at tt: trim, lock and a 12 fC pulse, printing lock time, peak, peaking time and power |
| `make sim BENCH=gm_unit CORNER=fast_hot` | one bench at one corner |
| `make check` | the test command: pytest, then `signoff run signoff/linphaseshaper.toml` whole |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of this first cut.

The command benches (`locked`, `main`, `enc`, `linearity`) are in `measure/benches.py`. Each runs one ngspice session per corner and sample. It sweeps the 32 trim codes at 27 C with `en` low and keeps the code that brings the master's unity-gain frequency nearest 5 MHz, locks the loop in a 25 us transient at the corner temperature, and then measures with `vctrl` forced to its locked value.

`.ci/run` took 4 s on 8 cores in its last run here, in a fresh clone, because every chain bench stops at once on the missing blocks (a benchmark, not a timed test).
