# linphaseshaper datasheet

linphaseshaper is the analog front end of one pixel of a photon-counting CT detector in IHP SG13G2. A charge-sensitive amplifier (CSA) integrates the detector charge, and a fourth-order Gm-C filter of Nauta inverter transconductors shapes it to a 40 MHz corner. Process is removed once per die by a 5-bit MIM trim at every integrator node. Temperature is removed by a master-slave loop that sets the forward bias of the n-well under every pull-up PMOS of the filter, from 0 to 0.4 V around a 0.2 V trim point. Every inverter runs from a 1.25 V rail that an internal regulator makes from the 3.0 to 3.6 V analog supply, so the supply does not reach gm.

The IP contains no clocked logic.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| vref | input | 1.25 V | reference for the rail |
| ibias | input | 10 uA into the IP | bias reference |
| vreg | output | 1.25 V | regulated rail, for monitoring |
| det | input | | CSA input, detector side |
| outp, outn | output | rail/2, 200 mV differential at 12 fC | shaper output, 50 fF load each |
| frefp, frefn | input | 5 MHz sine, 150 mV peak differential, DC from 0.4 to 0.85 V | tuning reference, coupled inside through MIM |
| en | input | 1.25 V logic | loop enable, low holds the trim point |
| t4 to t0 | input | 1.25 V logic | trim code (t4 is the MSB), static |
| vctrl | analog | 0 to 1.25 V | loop capacitor node, for monitoring and for forcing in AC testbenches |
| vwell | output | vreg less 0 to 0.4 V | tuned n-well, for monitoring |

## Using the IP

### Supply, reference and bias

Connect vdda to the 3.0 to 3.6 V analog supply and vss to ground. The regulator follows vref in unity gain, so vref must be a clean 1.25 V. Its output sits on 25 pF of on-chip rail capacitance, and vreg is brought out for monitoring only. Sink 10 uA from vdda into ibias. That current sets the bias of the regulator's error amplifier, the loop's buffers, squarers and error OTA, and the well follower. The inverters of the CSA and of the shaper are self-biased.

The testbenches feed vdda through 0.5 Ohm, vref through 1 kOhm and every logic pin through 1 kOhm. The detector is modelled as 200 fF at det with a 2 ns current pulse.

### Tuning reference

Drive frefp and frefn with a 5 MHz sine of 150 mV peak differential, in antiphase. Each input is coupled through 1 pF of MIM onto a 1 MOhm bias inside the IP, so the DC level can lie anywhere from 0.4 to 0.85 V. The testbenches use 0.625 V through 1 kOhm per side, and `make records` repeats the locked run at 0.45 and 0.8 V. The reference must run whenever en is high, because the loop locks the master integrator's unity-gain frequency to it. The master's transconductor is one eighth of the shaper's unit on the same node capacitance, so a master locked at 5 MHz puts the unit at 40 MHz.

### Trim

The trim is found once per die at 27 C with en low. The well then sits at the 0.2 V trim point, and the code on t4 to t0 selects the capacitance of every bank at once (the master's and the shaper's four nodes). A higher code adds capacitance and lowers the corner. The bank spans 2.5:1 and one code step is 1.9 to 4.8 % of the corner, depending on the code.

To trim, proceed as follows:
1. Hold the die at 27 C, with the supply, ibias and the reference applied.
2. Set a trial code, raise en and let the loop lock (20 us is enough), then read the forward bias vreg less vwell.
3. Step the code until two adjacent codes bracket 200 mV of forward bias, and keep the one whose forward bias lies nearer 200 mV. A higher code gives more forward bias.
4. Leave that code on the pins for the life of the die.

This picks the code whose master unity-gain frequency lies nearest 5 MHz at the 0.2 V trim point, because the loop sets the well so that the master runs at 5 MHz. The testbenches reach the same code another way. With en low they read the master's gain at 5 MHz at its internal input and output nodes, on which the IP has no pin, estimate its unity-gain frequency with the master's DC gain, and step the code in two to four short transients.

### Enable and lock

With en low the well follower holds vctrl at a preset that gives 0.2 V of forward bias. Raise en after the trim code is set, and the error OTA then integrates the difference of the squared master input and output amplitudes on vctrl until the master's unity gain sits at 5 MHz. A comparator in the well drive stops the forward bias near 0.4 V. The 1.5 pF loop capacitor and the well's decoupling are inside the IP, so no external component is needed on vctrl or vwell.

## Pole set as built

The shaper is a cascade of two Gm-C biquads. Their poles are not the fourth-order Bessel set. The first drawn biquad 1 carried about 535 fF of fixed capacitance on its node 2 (unit gates and drains, and 194 fF of wiring), while a Bessel node 2 may carry only about 325 fF, its capacitance at code 0. The poles were therefore refitted round that node, and the second biquad was fitted round the first for the 40 MHz corner and a flat group delay.

| Section | Bessel f0 (MHz) | Bessel Q | As built f0 (MHz) | As built Q |
|---|---|---|---|---|
| biquad 1 | 57.21 | 0.522 | about 41 | about 0.54 |
| biquad 2 | 64.13 | 0.806 | about 59 | about 1.15 |

The as-built values are the design values of circuits/biquad1.sp and circuits/biquad2.sp at the master's code. This pole set meets the group-delay row, but the locked corner is more sensitive to biquad 1's f0 and Q than with Bessel poles.

## Results

Every figure in this section comes from ngspice on the PDK's models, with master_int and biquad1 simulated from their extracted layouts (capacitance only) and every other block from its schematic. This netlist is called the extracted chain below. Except where a row says so, no figure includes mismatch. The runs are made by `make datasheet-runs`, which is

```
signoff sim signoff/linphaseshaper.toml main locked enc linearity --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/datasheet
```

and each table names its bench. `make plots` draws the plots from those runs into doc/plots and prints the interpolated figures of the tuning range. Each bench trims at 27 C with en low, locks the loop at the corner temperature for 20 us (25 us in `main`), and then measures with vctrl forced to its locked value.

| Corner | Process | vdda | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow_cold | ss | 3.0 V | 10 C | wcs |
| fast_hot | ff | 3.6 V | 70 C | bcs |

### Trim code and locked corner

From `locked` at each corner, extracted chain.

| Corner | Trim code | Locked well forward bias (mV) | Locked -3 dB frequency (MHz) | Group-delay deviation to 40 MHz (%) | Group delay at DC (ns) |
|---|---|---|---|---|---|
| tt | 14 | 196.8 | 39.28 | 1.55 | 9.69 |
| slow_cold | 4 | 229.4 | 40.80 | 3.69 | 9.68 |
| fast_hot | 29 | 316.8 | 38.72 | 1.35 | 9.58 |

The specification's window for the locked -3 dB frequency is 37.6 to 42.4 MHz, and its group-delay limit is 5 %.

![locked response](plots/locked_response.png)

### Tuning range

The tuning range is taken from `main` at each corner, extracted chain. After the lock, `main` forces vctrl in nine equal steps from the 0.4 V end of the well range to the rail, at the trim code and the corner temperature, and reads the shaper's -3 dB frequency from an AC run at each step (band_k_fb_mv and band_k_f3db_mhz, k = 0 to 8). The steps crowd near 0 mV because the well follower is pressed into the rail over the upper part of the vctrl range.

| Corner | Trim code | -3 dB frequency at 0 mV (MHz) | at 200 mV (MHz) | at 400 mV (MHz) | Range around 200 mV |
|---|---|---|---|---|---|
| tt | 14 | 35.48 | 39.36 | 44.06 | -9.8 to +11.9 % |
| slow_cold | 4 | 35.04 | 40.02 | 46.03 | -12.4 to +15.0 % |
| fast_hot | 29 | 33.97 | 36.79 | 40.27 | -7.7 to +9.5 % |

The 0 and 400 mV columns are the ends of the sweep (0.6 uV and 400 mV at tt), and the 200 mV column is interpolated. At fast_hot the whole range lies at or below 40.27 MHz, so that corner has the least margin. The locked points of `locked` are drawn as circles.

![tuning range](plots/tuning_range.png)

### Corner before and after tuning

Before tuning is the -3 dB frequency at the trim code with the well at the 0.2 V trim point, at the corner temperature. It is interpolated linearly in `main`'s forced sweep at 200 mV of forward bias (extracted chain), not simulated at that point. After tuning is the locked figure of `locked` (extracted chain).

| Corner | Trim code | Before tuning (MHz) | Error | After tuning (MHz) | Error |
|---|---|---|---|---|---|
| tt | 14 | 39.36 | -1.6 % | 39.28 | -1.8 % |
| slow_cold | 4 | 40.02 | +0.1 % | 40.80 | +2.0 % |
| fast_hot | 29 | 36.79 | -8.0 % | 38.72 | -3.2 % |

At tt the trim and the lock both run at 27 C, so the loop moves the well by only 3 mV. The loop locks the master, not the shaper. At slow_cold the untuned shaper happens to lie on 40 MHz, and the lock moves it 2.0 % above, which is the shaper's tracking error against the master at that corner.

### Lock

From `main` at each corner, extracted chain. lock_us is the last time after enable at which the well bias lies outside the band that the forced sweep maps to 40 MHz within 6 %. acquire_us is the later of the two lock times with vctrl released at enable from each end of the well range.

| Corner | lock_us | acquire_us | Final well bias from 400 mV and from 0 mV (mV) | Well ripple (mV peak to peak) |
|---|---|---|---|---|
| tt | 0 | 7.70 | 196.8, 197.5 | 0.50 |
| slow_cold | 0 | 6.37 | 229.0, 230.1 | 0.66 |
| fast_hot | 2.55 | 10.94 | 315.1, 318.4 | 0.93 |

The specification allows 20 us. lock_us is 0 at tt and slow_cold because the trim point already lies inside the band there.

![lock and 12 fC pulse](plots/lock_and_pulse.png)

### Power and well current

The power by block comes from `make power`, which runs

```
POWER_BY_BLOCK=1 signoff sim signoff/linphaseshaper.toml locked --corner tt --samples 0 --out build/records/power
```

on the extracted chain. With POWER_BY_BLOCK set, the `locked` bench simulates bench-only copies of the top and tuning levels in which a 0 V source sits in each block's vreg connection, in the vdda connections of the regulator and the bias block, and between the well follower's output and vwell. The product netlists are not changed, and the code, the well bias and the locked -3 dB frequency read the same as without the probes. The supply currents are averaged from 18 to 20 us of the 20 us lock, and `main` averages power_mw from 18 to 21 us of its own lock. A block on the rail is charged vdda times its rail current, since the regulator passes that current from vdda. The regulator's own figure is its vdda current less the current of the rail's blocks, and the reference is the 10 uA that the testbench sinks from vdda into ibias. The bench refuses a record whose blocks miss the supply current by more than 1 %. The slow_cold and fast_hot columns come from the same command with `--corner slow_cold` and `--corner fast_hot`.

| Block | tt (uW) | slow_cold (uW) | fast_hot (uW) |
|---|---|---|---|
| regulator, own current | 26.4 | 22.4 | 38.1 |
| bias distribution | 50.1 | 45.3 | 54.9 |
| reference current into ibias | 33.0 | 30.0 | 36.0 |
| CSA | 262.9 | 134.6 | 441.3 |
| dummy CSA | 262.9 | 134.6 | 441.3 |
| shaper (gm_input, two biquads, CMFB) | 1866.4 | 1078.5 | 3388.7 |
| tuning loop (master, trip-point replica, buffers, squarers, error OTA, well bias) | 565.1 | 400.3 | 859.3 |
| sum of the blocks | 3066.8 | 1845.6 | 5259.7 |
| `main` power_mw, same corner | 3063.4 | 1843.8 | 5253.1 |
| well current (pA) | 46.9 | 13.3 | 23,150 |

The blocks add up to 0.11 % more than `main`'s power_mw at tt, 0.10 % more at slow_cold and 0.13 % more at fast_hot. The two benches differ in their lock transient's step limit (4 ns against 2 ns) and averaging window. The specification's power limit is 4 mW at tt and 3.3 V, regulator and well current included, and it applies at tt only. The well current is the current that the well follower sinks from vwell at the forced lock operating point. It is read at DC, because the well still drifts by a fraction of a millivolt at the end of the lock, and in the transient that drift carries more charge through the well's capacitance than the junctions do.

### Noise

From `enc` at each corner, extracted chain. ENC is estimated from `.noise`, because ngspice's devices are silent in transient. The output noise of v(outp, outn) is integrated from 1 kHz to 2 GHz and divided by the peak output per electron of a 1 fC pulse. The noise run uses the Sparse solver, since `.noise` does not run with KLU. The shares add in quadrature to the total.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ENC (e- rms) | 212.3 | 221.2 | 230.6 |
| main CSA (e-) | 149.4 | 143.9 | 175.2 |
| dummy CSA and its low-pass (e-) | 49.3 | 30.6 | 72.9 |
| regulator and bias (e-) | 10.4 | 10.3 | 11.1 |
| signal inverters of the shaper (e-) | 94.5 | 107.0 | 88.4 |
| CMFF and gain-enhancement devices (e-) | 63.1 | 77.7 | 53.3 |
| CMFB drives (e-) | 38.9 | 46.5 | 34.1 |
| other shaper devices (e-) | 75.9 | 86.7 | 71.9 |
| tuning loop (e-) | 4.0 | 4.1 | 4.4 |
| testbench sources and resistors (e-) | 0.5 | 0.5 | 0.5 |
| output noise (uV rms) | 572.7 | 613.5 | 614.3 |
| peak per electron (uV) | 2.697 | 2.773 | 2.665 |

The specification's limit is 250 e- rms with the 200 fF detector.

### Shaped pulse and linearity

The peak at 1 to 12 fC comes from `linearity` at each corner, extracted chain, from separate pulses after the forced operating point. The 12 fC peak and peaking time of `main` come from a pulse at 21 us inside its lock transient, with the loop running.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak at 1 fC (mV) | 16.84 | 17.31 | 16.63 |
| peak at 2 fC (mV) | 34.35 | 35.33 | 33.70 |
| peak at 4 fC (mV) | 69.30 | 71.10 | 67.60 |
| peak at 6 fC (mV) | 103.84 | 106.64 | 100.50 |
| peak at 8 fC (mV) | 137.51 | 142.05 | 131.46 |
| peak at 10 fC (mV) | 169.74 | 177.37 | 159.45 |
| peak at 12 fC (mV) | 199.65 | 212.32 | 183.56 |
| nonlinearity over 1 to 12 fC (% of full scale) | 1.38 | 0.20 | 2.87 |
| 12 fC peak in `main` (mV) | 202.0 | 214.8 | 185.4 |
| peaking time in `main` (ns) | 19.2 | 19.6 | 18.6 |

The nonlinearity is the largest residual of a least-squares line through the seven peaks, over the line's value at 12 fC. The specification allows 2 %, which fast_hot misses (see Rows not met). Its other limits are 150 to 260 mV for the 12 fC peak at tt and 10 to 25 ns of peaking time at every corner. The pulses at tt are written by `linearity` as pulse_1fc.txt to pulse_12fc.txt (outp less outn against time).

![shaped pulse at tt](plots/pulses_tt.png)

## Model

The model predicts the trim code, the well bias at lock, the locked corner and ENC from simulations of the blocks alone. Each block runs with the netlist that the chain uses, so master_int and biquad1 are extracted and every other block is schematic. Its code is in model/ and it runs as the `model` bench, which also runs the transistor `locked` deck and prints the difference of the two corners as `agree_pct`. The specification holds that difference to 3 % at every corner. `make model-runs` runs it at the three corners:

```
signoff sim signoff/linphaseshaper.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/model
```

The model works in four steps.

1. Trim. The master integrator, loaded by its buffer, squarer and filter as in the tuning loop, is driven at 5 MHz at every code, at 27 C with 0.2 V of forward bias. Its unity-gain frequency follows from the gain as f_u = f_ref |A| / sqrt(1 - (|A| / A0)^2) with A0 = 8, the same estimate that the testbenches use. The code is the one whose f_u lies nearest 5 MHz.
2. Lock. The same gain is taken over 0 to 0.45 V of forward bias in 25 mV steps at the corner temperature. The loop settles where |A| equals 1 + e, where e is the amplitude error of the two buffer, squarer and filter paths, found from two transients of those paths alone with equal sines and with one sine 2 % larger. The forward bias is interpolated in log |A|.
3. Shaper. Each biquad alone, at that bias and code, with the next stage as its load, gives its node admittance matrix Y from a test current into each node (Y is the inverse of the measured transimpedances). Node k has G_k + j w C_k on the diagonal, and the integrators' gm are the off-diagonal terms. Each biquad then has w0^2 = (G1 G2 + gf gb) / (C1 C2) and Q = w0 C1 C2 / (C1 G2 + C2 G1). The model's shaper is the product of the two biquads' transfers from their own inputs, and its -3 dB frequency and group delay are read as in `locked`.
4. ENC. The CSA's transimpedance from the detector, times the shaper, gives the pulse of a 2 ns charge by inverse transform on a 0.5 MHz grid. The output noise is S_1 |H2|^2 + S_2, where S_1 is the noise at biquad 1's output with the CSA pair driving it and S_2 is biquad 2's own noise at the output, both from `.noise`. The rail is ideal in the model, so the regulator's share is missing.

### Agreement with the transistors

From `make model-runs`, extracted chain.

| Corner | Code, model / transistors | Forward bias at lock (mV), model / transistors | Locked -3 dB frequency (MHz), model / transistors | agree_pct |
|---|---|---|---|---|
| tt | 14 / 14 | 199.5 / 196.8 | 39.32 / 39.28 | 0.11 |
| slow_cold | 4 / 4 | 241.5 / 229.4 | 41.12 / 40.80 | 0.78 |
| fast_hot | 29 / 29 | 304.4 / 316.8 | 38.50 / 38.72 | 0.56 |

The model's forward bias differs from the loop's by up to 12 mV at the extreme corners, about 0.8 % of gm. The squarer pair's error e reads below 1e-7 % without mismatch, so that difference lies in the parts that the model leaves out: the error OTA, the master's own input network and the regulated rail. With the master at twice its ratio (the planted fault `master_ratio`), the model picks code 31, puts the well on its 0 V clamp and predicts 23.42 MHz at tt and 32.70 MHz at fast_hot. The transistors read 23.45 and 32.71 MHz in the same `model` run on the patched copy.

### Node capacitances and the biquads

From `make model-runs`, extracted chain, at each corner's code and locked well bias. The capacitance is per side and counts everything on the node. The non-MIM part is that less the node's MIM (bank, fixed plate and buffer replica), which a separate held copy of those MIM instances gives.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| code | 14 | 4 | 29 |
| node 1, all / non-MIM (fF) | 803.8 / 453.8 | 578.1 / 442.4 | 1078.3 / 459.4 |
| node 2, all / non-MIM (fF) | 881.7 / 516.3 | 634.2 / 506.8 | 1185.7 / 522.2 |
| node 3, all / non-MIM (fF) | 493.6 / 271.6 | 351.9 / 260.8 | 667.6 / 281.3 |
| node 4, all / non-MIM (fF) | 621.4 / 342.4 | 445.1 / 331.0 | 839.1 / 352.9 |
| unit gm at 0 / lock / 400 mV (uS) | 182.3 / 201.2 / 223.8 | 124.0 / 144.5 / 160.6 | 240.4 / 271.0 / 282.3 |
| tuning slope at lock (% of gm per 100 mV) | 5.1 | 6.5 | 4.2 |
| master DC gain | 5.42 | 4.46 | 6.61 |
| biquad 1 f0 (MHz) and Q at 10 MHz | 41.64, 0.529 | 41.50, 0.532 | 42.26, 0.529 |
| biquad 2 f0 (MHz) and Q at 10 MHz | 59.56, 1.034 | 59.89, 1.043 | 59.39, 1.019 |
| biquad 2 Q at 40 MHz | 1.028 | 1.035 | 1.013 |
| locked -3 dB frequency (MHz) | 39.32 | 41.12 | 38.50 |
| group-delay deviation to 40 MHz (%) | 1.54 | 3.63 | 1.75 |

The unit's gm against well bias at each corner temperature is drawn below. The master's DC gain is 4.5 to 6.6, not the 8 of its design, so its damping is larger than planned. The trim estimate and the model share the factor of 8, which puts both estimates of f_u about 1 % low at the code.

![unit gm against well bias](plots/gm_well_bias.png)

### ENC from the model

From `make model-runs`, extracted chain, against `enc` of the Noise section.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ENC, model (e- rms) | 207.9 | 215.0 | 227.9 |
| ENC, `enc` (e- rms) | 212.3 | 221.2 | 230.6 |
| main CSA, model (e-) | 143.8 | 136.0 | 171.7 |
| dummy CSA and low-pass, model (e-) | 49.2 | 30.6 | 73.4 |
| shaper, model (e-) | 141.8 | 163.7 | 130.6 |
| peak per electron, model (uV) | 2.704 | 2.795 | 2.658 |
| peaking time, model (ns) | 19.5 | 20.0 | 18.5 |

### Tuning range and locked corner over temperature

`make model-temperature` repeats steps 2 and 3 at 10, 27, 50 and 70 C on each corner's process and supply, with the code trimmed at 27 C, and also reads the shaper at 0, 200 and 400 mV of forward bias. It runs from the header and cells of `make model-runs` and writes build/records/temperature. These are model figures. The locked corner has not been simulated on the transistors at the temperatures between the corners.

| Process (corner) | Temperature (C) | Forward bias at lock (mV) | -3 dB frequency at 0 / 200 / 400 mV (MHz) | Locked (MHz) | Error |
|---|---|---|---|---|---|
| tt | 10 | 199.8 | 35.43 / 39.45 / 44.33 | 39.44 | -1.4 % |
| tt | 27 | 199.5 | 35.45 / 39.33 / 44.06 | 39.32 | -1.7 % |
| tt | 50 | 201.5 | 35.46 / 39.16 / 43.68 | 39.18 | -2.0 % |
| tt | 70 | 206.3 | 35.45 / 38.98 / 43.33 | 39.10 | -2.3 % |
| ss (slow_cold) | 10 | 241.5 | 35.00 / 39.97 / 46.03 | 41.12 | +2.8 % |
| ss (slow_cold) | 27 | 220.5 | 35.48 / 40.30 / 46.21 | 40.85 | +2.1 % |
| ss (slow_cold) | 50 | 190.7 | 36.15 / 40.80 / 46.50 | 40.56 | +1.4 % |
| ss (slow_cold) | 70 | 164.6 | 36.72 / 41.21 / 46.75 | 40.35 | +0.9 % |
| ff (fast_hot) | 10 | 201.3 | 35.17 / 38.48 / 42.52 | 38.51 | -3.7 % |
| ff (fast_hot) | 27 | 226.6 | 34.83 / 38.01 / 41.89 | 38.48 | -3.8 % |
| ff (fast_hot) | 50 | 265.6 | 34.37 / 37.35 / 41.03 | 38.47 | -3.8 % |
| ff (fast_hot) | 70 | 304.4 | 33.96 / 36.78 / 40.27 | 38.50 | -3.8 % |

The locked corner stays within the specification's 6 % at every process and temperature of the record, and it misses the 3 % of the stretch row on the ff process. The loop holds each process within 1.9 % over 10 to 70 C, so the remaining error is the shaper's offset from the master at each process, about -2 % at tt, +2 % at ss and -4 % at ff. No lock reaches a clamp. At ff and 70 C the lock sits at 304 mV, and 0.4 V of forward bias reaches only 40.27 MHz.

![model over temperature](plots/model_temperature.png)

### Full linearity curve

`make model-linearity` runs the large-signal model of model/large_signal.py at each corner's model lock. Each transconductor is a table of its differential output current against its input and output voltages, from DC sweeps of the unit and of gm_input alone at the lock. The four nodes carry the model's capacitances, and the CSA is a linear step of Q/50 fF with a 50 ns decay. The network is integrated in time for 0.5 to 12 fC in steps of 0.5 fC.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak at 12 fC, large-signal model (mV) | 212.3 | 226.7 | 195.9 |
| nonlinearity over the row's seven charges, model (%) | 0.29 | 0.56 | 1.52 |
| nonlinearity over 1 to 12 fC in 0.5 fC steps, model (%) | 0.36 | 0.75 | 1.88 |
| nonlinearity, `linearity` on the transistors (%) | 1.38 | 0.20 | 2.87 |

This record fails to reproduce the transistors. The model agrees at 1 fC within 1.8 % but lies 6 to 7 % above the transistors' 12 fC peak at tt and fast_hot, and it misses the compression behind node 1 that sets the INL at fast_hot. The tables hold every output at the trip point, so the common mode of node 1, which falls with the step in the circuit, is not in the model, nor are the CSA's own nonlinearity, the CMFB drives and the voltage dependence of the gate capacitance on each node. Holding the unit's input common mode 40 mV low in a scratch run moved the model's INL at tt by less than 0.05 %. The model's curve therefore does not stand in for the `linearity` bench.

![large-signal linearity](plots/model_linearity.png)

## Area

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| master_int | 130.60 | 87.49 | 11,426 |
| biquad1 | 169.76 | 123.40 | 20,948 |

The areas are the bounding boxes of the GDS files that `make layout` writes into build/layout, read with the klayout module, which prints the box in um:

```
$PYTHON_EXE -c 'import klayout.db as db; l = db.Layout(); l.read("build/layout/master_int.gds"); print(l.top_cell().dbbox())'
```

The CSAs, biquad 2, the regulator, the bias and the loop blocks other than the master are not drawn yet, so the area of the whole IP is not known.

![master integrator](master_int_layout.png) ![biquad 1](biquad1_layout.png)

## Rows not met

The rows of the transistor benches that are not met are listed here. signoff/pending holds every open item with its reason.

| Row | Figure | Limit | Reading | Run |
|---|---|---|---|---|
| linearity | linearity.inl_pct | at most 2 % | 2.87 % at fast_hot | `linearity` above, extracted chain |
| f3db_mismatch | locked.f3db_mhz, 10 samples at each corner | 37.6 to 42.4 MHz | 5 of 30 samples outside: 36.28 at tt, 37.26, 42.62 and 42.82 at slow_cold, 36.25 at fast_hot | `signoff sim signoff/linphaseshaper.toml locked --corner CORNER --samples 10`, extracted chain |
| master_ratio_corners | gm_unit.master_ratio, sigma over mean, 10 samples | at most 2 % | 2.87 % at slow_cold | `gm_unit` in `signoff run signoff/linphaseshaper.toml`, schematic |
| biquad1_q | biquad1.q | 0.496 to 0.548 | 0.557 at tt, 0.570 at slow_cold | `signoff run signoff/biquad1.toml`, extracted |

The stretch rows gate nothing. f3db_stretch (38.8 to 41.2 MHz) misses at fast_hot with 38.72 MHz, and enc_stretch (at most 180 e-) misses at every corner (see Noise above).
