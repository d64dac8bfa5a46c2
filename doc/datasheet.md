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
| det | input | | CSA input, detector side. The figures hold for electrons, drawn out of det so that the CSA output rises. With holes the nonlinearity at fast_hot was seen to be larger than the listed figure (see Detector polarity) |
| outp, outn | output | rail/2, 200 mV differential at 12 fC | shaper output, 50 fF load each |
| frefp, frefn | input | 5 MHz sine, 150 mV peak differential, DC from 0.4 to 0.85 V | tuning reference, coupled inside through MIM |
| en | input | 1.25 V logic | loop enable, low holds the trim point |
| t4 to t0 | input | 1.25 V logic | trim code (t4 is the MSB), static |
| vctrl | analog | 0 to 1.25 V | loop capacitor node, for monitoring and for forcing in AC testbenches |
| vwell | output | vreg less 0 to 0.4 V once the loop runs, if en was low at power-up | tuned n-well, for monitoring |

## Using the IP

### Supply, reference and bias

Connect vdda to the 3.0 to 3.6 V analog supply and vss to ground. The regulator follows vref in unity gain, so vref must be a clean 1.25 V. Its output sits on 25 pF of on-chip rail capacitance, and vreg is brought out for monitoring only. Sink 10 uA from vdda into ibias. That current sets the bias of the regulator's error amplifier, the loop's buffers, squarers and error OTA, and the well follower. The inverters of the CSA and of the shaper are self-biased.

The testbenches feed vdda through 0.5 Ohm, vref through 1 kOhm and every logic pin through 1 kOhm. The detector is modelled as 200 fF at det with a 2 ns current pulse.

The start-up figures hold for a 10 us ramp of vdda and vref from zero, the ramp of the `startup` testbench. The rail and the CSA outputs then settle within the specification's 20 us, which means vreg within 2 % of 1.25 V and the CSA outputs, the shaper outputs and the common mode of every shaper node pair within 20 mV of their working point. At tt, slow_cold and fast_hot they settled 1.88, 3.16 and 1.66 us after the end of the ramp (`startup`, extracted chain). The regulator's overshoot clamp is sized for this ramp.

Other ramps are not covered by the figures, and the two that were run were seen to fail. They were run only in scratch decks, which are not testbenches of the project, with vdda, vref and the ibias current ramped together from zero and en low. In the deck that `signoff sim signoff/linphaseshaper.toml startup` writes at tt and fast_hot (extracted chain), run with ngspice after its ramps were set to 1 us, vreg rose to 1.88 V at tt and 2.05 V at fast_hot and stayed above 1.32 V for 1.6 and 1.8 us, so every thin-oxide device on the rail saw that overshoot. With a 1 ms ramp at tt, in a plain ngspice deck of the regulator, the bias, the CSA pair and gm_input alone (schematic, not kept in the project), the CSA output still sat 31 mV above its working point 20 us after the ramp, and its 12 fC step was 1.5 % smaller than 20 us after a 10 us ramp. The 1 ms ramp was not run on the whole IP.

### Tuning reference

Drive frefp and frefn with a 5 MHz sine of 150 mV peak differential, in antiphase. Each input is coupled through 1 pF of MIM onto a 1 MOhm bias inside the IP, so the DC level can lie anywhere from 0.4 to 0.85 V. The testbenches use 0.625 V through 1 kOhm per side, and `make records` repeats the locked run at 0.45 and 0.8 V. The reference must run whenever en is high, because the loop locks the master integrator's unity-gain frequency to it. The master's transconductor is half of the shaper's unit on four times its node capacitance, so a master locked at 5 MHz puts the unit at 40 MHz.

### Trim

The trim is found once per die at 27 C with en low. The well then sits at the 0.2 V trim point, and the code on t4 to t0 selects the capacitance of every bank at once (the master's and the shaper's four nodes). A higher code adds capacitance and lowers the corner. Over the 32 codes the master's unity-gain frequency at the trim point changes by 2.2:1 on the ff process to 2.6:1 on ss, and one code step moves it by 1.6 to 5.2 %, depending on the code and the process (the model's trim sweep at 27 C in `make model-runs`).

To trim, proceed as follows:
1. Hold the die at 27 C, with the supply, ibias and the reference applied.
2. Set a trial code, raise en and let the loop lock (20 us is enough), then read the forward bias vreg less vwell.
3. Step the code until two adjacent codes bracket 200 mV of forward bias, and keep the one whose forward bias lies nearer 200 mV. A higher code gives more forward bias.
4. Leave that code on the pins for the life of the die.

This picks the code whose master unity-gain frequency lies nearest 5 MHz at the 0.2 V trim point, because the loop sets the well so that the master runs at 5 MHz. The testbenches reach the same code another way. With en low, they read from an AC run the frequency at which the master's gain between its internal input and output nodes (on which the IP has no pin) falls through 1, with the reference as the only AC source. The next code is predicted from the bank's slope until two adjacent codes bracket 5 MHz, and the nearer of the two is kept. Every other AC reading of the testbenches likewise keeps only the AC source of its own path, because an AC run answers every source of the deck at once.

### Enable and lock

With en low the well follower holds vctrl at a preset that gives 0.2 V of forward bias. Raise en after the trim code is set, and the error OTA then integrates the difference of the squared master input and output amplitudes on vctrl until the master's unity gain sits at 5 MHz. Once the loop runs, a comparator in the well drive stops the forward bias near 0.4 V.

Hold en low while the supply comes up, and raise it after the rail has settled. The comparator acts through the error OTA. With en high at power-up, vctrl starts at 0 V and the well follower puts vwell about one gate-source voltage above it, and nothing limits the forward bias until the error OTA has charged the loop capacitor. With en rising with the supply over a 10 us ramp, the wells were seen to be forward biased up to 644 mV at tt and 509 mV at fast_hot, and beyond 0.41 V for 6.6 and 4.1 us. Every PMOS source and drain junction of the shaper and the master is then forward biased, and the PDK's MOS models leave out the parasitic vertical PNP that would carry that current into the substrate, so the simulations cannot show it. With en held low through the ramp and raised 2 us after it, the forward bias peaked at 306 mV at tt. These runs are the deck that `signoff sim signoff/linphaseshaper.toml startup --corner tt --samples 0` (or `--corner fast_hot`) writes, at its code 01111 (extracted chain), run with ngspice after its en source was changed and the ibias current was ramped with the supply. No testbench of the project repeats them.

The 3.4 pF loop capacitor and the well's decoupling are inside the IP, so no external component is needed on vctrl or vwell.

### Detector polarity

The CSA is built for electrons, and every testbench draws the detector current out of det. With holes (current into det) the output steps down. `signoff sim signoff/linphaseshaper.toml linearity --corner tt,slow_cold,fast_hot --samples 0`, run on a scratch copy of the project whose `linearity` bench reverses the detector current and reads v(outn) less v(outp), and otherwise the same bench with the same trim and lock, read 1.72, 0.82 and 4.32 % at tt, slow_cold and fast_hot, against 1.42, 0.25 and 2.98 % for electrons, and its 12 fC peak at fast_hot was 164.1 mV against 182.9 mV (extracted chain).

## Pole set as built

The shaper is a cascade of two Gm-C biquads. Their poles are not the fourth-order Bessel set. The first drawn biquad 1 carried about 535 fF of fixed capacitance on its node 2 (unit gates and drains, and 194 fF of wiring), while a Bessel node 2 may carry only about 325 fF, its capacitance at code 0. The poles were therefore refitted round that node, and the second biquad was fitted round the first for the 40 MHz corner and a flat group delay.

Every node carries a dummy load of PMOS gates, so that it has the same non-MIM share of its capacitance as the master's node. On nodes 1, 3 and 4 the dummy hangs from its node through an rppd resistor (3.4, 3.5 and 3.0 kOhm at tt). The loss of that series RC is largest where the dummy is the largest part of the node, at the low codes of the slow corners, and its phase lead there offsets the units' larger phase lag, so each biquad's Q holds over process.

| Section | Bessel f0 (MHz) | Bessel Q | As built f0 (MHz) | As built Q |
|---|---|---|---|---|
| biquad 1 | 57.21 | 0.522 | 43.25 | 0.538 |
| biquad 2 | 64.13 | 0.806 | 62.27 | 1.058 |

The as-built values are the model's at tt, from the node admittances at 10 MHz at the model's code 14 and lock (`make model-runs`, extracted chain). The Node capacitances and the biquads section gives them at every corner and at 40 MHz. This pole set meets the group-delay row, but the locked corner is more sensitive to biquad 1's f0 and Q than with Bessel poles. Moving biquad 1's damping from node 2 to node 1 was also simulated. It met biquad1_q and the linearity row, but node 1 then carried 511 fF of fixed capacitance and biquad 1 sat near 50 MHz with Q 0.50, and no refit of biquad 2 gave both a flat group delay and a centred corner at all three corners. That change was not kept (see the biquad1 entry of Design failures).

The 12 fC pulse of `linearity` at tt is drawn below against the pulse of an ideal fourth-order Bessel shaper with the same -3 dB frequency (39.48 MHz, `locked` at tt), behind a CSA with a 50 ns decay and the same 2 ns charge, scaled to the same peak. `make plots` prints the two peak times and widths.

| Figure | As built, extracted chain | Ideal Bessel |
|---|---|---|
| peak, time after the start of the charge (ns) | 18.1 | 16.9 |
| width at half peak (ns) | 48.9 | 43.6 |

The as-built pulse peaks 1.2 ns later. It falls faster than the ideal pulse just after the peak, lies above it from about 35 ns on and is 5.3 ns wider at half peak. The ideal chain takes the CSA's decay as 50 ns, so the tails compare the shapers only as far as the CSA meets that value.

![pulse against an ideal Bessel shaper](plots/bessel_pulse_tt.png)

## Results

Every figure in this section comes from ngspice on the PDK's models, with master_int and biquad1 simulated from their extracted layouts (capacitance only) and every other block from its schematic. This netlist is called the extracted chain below. Except where a row says so, no figure includes mismatch. The runs are made by `make datasheet-runs`, which is

```
signoff sim signoff/linphaseshaper.toml main locked enc linearity --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/datasheet
```

and each table names its bench. The figures of this edition were read from the nominal runs of `signoff run signoff/linphaseshaper.toml` on these sources, which run the same benches at the same corners into build/signoff, and `make datasheet-runs` repeats them. `make plots` draws the plots from those runs into doc/plots and prints the interpolated figures of the tuning range. Each bench trims at 27 C with en low, locks the loop at the corner temperature for 25 us, and then measures with vctrl forced to its locked value. `main` reads its 12 fC pulse and its power inside that lock transient, with the loop running.

| Corner | Process | vdda | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow_cold | ss | 3.0 V | 10 C | wcs |
| fast_hot | ff | 3.6 V | 70 C | bcs |

### Trim code and locked corner

From `locked` at each corner, extracted chain. The master's unity-gain frequency is read at the forced lock from an AC run with the reference as the only source (master_unity_mhz). Tracking is the locked -3 dB frequency over eight times that frequency, less 1 (tracking_pct).

| Corner | Trim code | Locked well forward bias (mV) | Master unity-gain frequency (MHz) | Locked -3 dB frequency (MHz) | Tracking (%) | Group-delay deviation to 40 MHz (%) | Group delay at DC (ns) |
|---|---|---|---|---|---|---|---|
| tt | 13 | 177.7 | 5.002 | 39.48 | -1.34 | 2.72 | 9.18 |
| slow_cold | 3 | 204.6 | 4.980 | 40.12 | +0.72 | 2.82 | 9.09 |
| fast_hot | 28 | 289.6 | 5.017 | 39.33 | -2.00 | 1.74 | 9.15 |

The specification's window for the locked -3 dB frequency is 37.6 to 42.4 MHz, and its group-delay limit is 5 %. The locked corner spreads over 39.33 to 40.12 MHz, 2.0 % of 40 MHz, across the three corners. The master lies within 0.5 % of 5 MHz at every corner, so the remaining error is the shaper's tracking of its master.

With mismatch, the f3db_mismatch row runs `locked` on 10 samples at each corner (`signoff run signoff/linphaseshaper.toml`, extracted chain). Every one of the 30 samples locks inside the window, at 37.74 to 40.55 MHz at tt, 38.12 to 41.78 MHz at slow_cold and 37.93 to 40.28 MHz at fast_hot, with the master within -0.7 to +2.3 % of 5 MHz and a tracking error of -5.5 to +5.2 %. The tracking error's sigma is 2.2, 2.8 and 1.6 % at tt, slow_cold and fast_hot, of which the unit-to-master ratio (master_ratio) is about 1.5 %, so the shaper's own spread sets most of it. Sample 4 is the lowest at every corner (37.74, 38.12 and 37.93 MHz). The group-delay deviation of those samples exceeds 5 % in 14 of the 30, up to 21.7 % (tt), 14.3 % (slow_cold) and 15.0 % (fast_hot). The specification's group-delay row judges the corners without mismatch only.

![locked response](plots/locked_response.png)

### Tuning range

The tuning range is taken from `main` at each corner, extracted chain. After the lock, `main` forces vctrl in nine equal steps from the 0.4 V end of the well range to the rail, at the trim code and the corner temperature, and reads the shaper's -3 dB frequency from an AC run at each step (band_k_fb_mv and band_k_f3db_mhz, k = 0 to 8). The steps crowd near 0 mV because the well follower is pressed into the rail over the upper part of the vctrl range.

| Corner | Trim code | -3 dB frequency at 0 mV (MHz) | at 200 mV (MHz) | at 400 mV (MHz) | Range around 200 mV |
|---|---|---|---|---|---|
| tt | 13 | 36.22 | 39.94 | 44.42 | -9.3 to +11.2 % |
| slow_cold | 3 | 35.43 | 40.03 | 45.52 | -11.5 to +13.7 % |
| fast_hot | 28 | 35.11 | 37.91 | 41.34 | -7.4 to +9.0 % |

The 0 and 400 mV columns are the ends of the sweep (0.6 uV and 400 mV at tt), and the 200 mV column is interpolated. fast_hot has the narrowest range and reaches 40 MHz only at about 327 mV, so that corner has the least margin. The locked points of `locked` are drawn as circles.

![tuning range](plots/tuning_range.png)

### Corner before and after tuning

Before tuning is the -3 dB frequency at the trim code with the well at the 0.2 V trim point, at the corner temperature. It is interpolated linearly in `main`'s forced sweep at 200 mV of forward bias (extracted chain), not simulated at that point. After tuning is the locked figure of `locked` (extracted chain).

| Corner | Trim code | Before tuning (MHz) | Error | After tuning (MHz) | Error |
|---|---|---|---|---|---|
| tt | 13 | 39.94 | -0.1 % | 39.48 | -1.3 % |
| slow_cold | 3 | 40.03 | +0.1 % | 40.12 | +0.3 % |
| fast_hot | 28 | 37.91 | -5.2 % | 39.33 | -1.7 % |

The loop locks the master, not the shaper. At tt the trim and the lock both run at 27 C, but code 13 leaves the master 1.2 % above 5 MHz at the trim point (5.06 MHz in the trim search), so the loop lowers the well bias by 22 mV. Before tuning, that master error and the shaper's tracking error of -1.3 % happen to cancel, and after tuning only the tracking error is left. At slow_cold the untuned shaper happens to lie on 40 MHz, and the lock keeps it there.

### Lock

From `main` at each corner, extracted chain. lock_us is the last time after enable at which the well bias lies outside the band that the forced sweep maps to 40 MHz within 6 %. acquire_us is the later of the two lock times with vctrl released at enable from each end of the well range.

| Corner | lock_us | acquire_us | Final well bias from 400 mV and from 0 mV (mV) | Well ripple (mV peak to peak) |
|---|---|---|---|---|
| tt | 0 | 7.89 | 177.7, 176.5 | 0.32 |
| slow_cold | 0 | 8.28 | 204.3, 203.4 | 0.89 |
| fast_hot | 0 | 8.11 | 290.1, 290.8 | 1.23 |

The specification allows 20 us. lock_us is 0 at every corner because the trim point already lies inside the band.

![lock and 12 fC pulse](plots/lock_and_pulse.png)

### Power and well current

The power by block comes from `make power`, which runs

```
POWER_BY_BLOCK=1 signoff sim signoff/linphaseshaper.toml locked --corner tt --samples 0 --out build/records/power
```

on the extracted chain. With POWER_BY_BLOCK set, the `locked` bench simulates bench-only copies of the top and tuning levels in which a 0 V source sits in each block's vreg connection, in the vdda connections of the regulator and the bias block, and between the well follower's output and vwell. The product netlists are not changed, and the code, the well bias and the locked -3 dB frequency read the same as without the probes. The supply currents are averaged from 23 to 25 us of the 25 us lock, and `main` averages power_mw from 18 to 21 us of its own lock. A block on the rail is charged vdda times its rail current, since the regulator passes that current from vdda. The regulator's own figure is its vdda current less the current of the rail's blocks, and the reference is the 10 uA that the testbench sinks from vdda into ibias. The bench refuses a record whose blocks miss the supply current by more than 1 %. The slow_cold and fast_hot columns come from the same command with `--corner slow_cold` and `--corner fast_hot`.

| Block | tt (uW) | slow_cold (uW) | fast_hot (uW) |
|---|---|---|---|
| regulator, own current | 26.4 | 22.4 | 38.1 |
| bias distribution | 50.1 | 45.3 | 54.9 |
| reference current into ibias | 33.0 | 30.0 | 36.0 |
| CSA | 262.9 | 134.6 | 441.5 |
| dummy CSA | 262.9 | 134.6 | 441.5 |
| shaper (gm_input, two biquads, CMFB) | 1839.6 | 1054.3 | 3326.6 |
| tuning loop (master, trip-point replica, buffers, squarers, error OTA, well bias) | 617.1 | 428.9 | 952.5 |
| sum of the blocks | 3092.0 | 1850.0 | 5290.9 |
| `main` power_mw, same corner | 3091.7 | 1849.0 | 5293.2 |
| well current (pA) | 65.2 | 15.8 | 29,196 |

The blocks add up to 0.01 % more than `main`'s power_mw at tt, 0.06 % more at slow_cold and 0.04 % less at fast_hot. The tuning loop draws 73 uW more at tt than it did with a one-cell master (543.8 uW in the same record on the earlier sources). The two benches use the same 4 ns step limit in the lock transient and differ in their averaging window. The specification's power limit is 4 mW at tt and 3.3 V, regulator and well current included, and it applies at tt only. The well current is the current that the well follower sinks from vwell at the forced lock operating point. It is read at DC, because the well still drifts by a fraction of a millivolt at the end of the lock, and in the transient that drift carries more charge through the well's capacitance than the junctions do.

### Noise

From `enc` at each corner, extracted chain. ENC is estimated from `.noise`, because ngspice's devices are silent in transient. The output noise of v(outp, outn) is integrated from 1 kHz to 2 GHz and divided by the peak output per electron of a 1 fC pulse. The noise run uses the Sparse solver, since `.noise` does not run with KLU. The shares add in quadrature to the total.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ENC (e- rms) | 215.9 | 227.5 | 232.6 |
| main CSA (e-) | 151.0 | 146.3 | 176.2 |
| dummy CSA and its low-pass (e-) | 49.8 | 31.2 | 73.3 |
| regulator and bias (e-) | 10.6 | 10.8 | 11.0 |
| signal inverters of the shaper (e-) | 95.9 | 109.9 | 89.0 |
| CMFF and gain-enhancement devices (e-) | 64.1 | 79.8 | 53.8 |
| CMFB drives (e-) | 39.3 | 47.4 | 34.2 |
| other shaper devices (e-) | 79.7 | 92.4 | 74.4 |
| tuning loop (e-) | 3.6 | 3.8 | 3.9 |
| testbench sources and resistors (e-) | 0.5 | 0.5 | 0.5 |
| output noise (uV rms) | 577.2 | 619.8 | 618.7 |
| peak per electron (uV) | 2.673 | 2.725 | 2.660 |

The specification's limit is 250 e- rms with the 200 fF detector.

### Shaped pulse and linearity

The peak at 1 to 12 fC comes from `linearity` at each corner, extracted chain, from separate pulses after the forced operating point. The 12 fC peak, peaking time and tail of `main` come from a pulse at 21 us inside its lock transient, with the loop running. The tail (tail_pct) is the pulse level 1 us after its peak, above the baseline before the pulse, over the peak, so a negative value is an undershoot.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak at 1 fC (mV) | 16.68 | 17.01 | 16.60 |
| peak at 2 fC (mV) | 34.10 | 34.79 | 33.69 |
| peak at 4 fC (mV) | 68.87 | 70.07 | 67.60 |
| peak at 6 fC (mV) | 103.20 | 105.08 | 100.47 |
| peak at 8 fC (mV) | 136.67 | 139.93 | 131.34 |
| peak at 10 fC (mV) | 168.67 | 174.63 | 159.12 |
| peak at 12 fC (mV) | 198.28 | 208.88 | 182.92 |
| nonlinearity over 1 to 12 fC (% of full scale) | 1.42 | 0.25 | 2.98 |
| 12 fC peak in `main` (mV) | 200.1 | 212.1 | 187.9 |
| peaking time in `main` (ns) | 18.4 | 18.8 | 18.4 |
| level 1 us after the peak in `main` (% of peak) | -0.018 | -0.018 | -0.001 |

The nonlinearity is the largest residual of a least-squares line through the seven peaks, over the line's value at 12 fC. The specification allows 2 %, which fast_hot misses (see Rows not met). Its other limits are 150 to 260 mV for the 12 fC peak at tt and 10 to 25 ns of peaking time at every corner. The pulses at tt are written by `linearity` as pulse_1fc.txt to pulse_12fc.txt (outp less outn against time).

![shaped pulse at tt](plots/pulses_tt.png)

## Model

The model predicts the trim code, the well bias at lock, the locked corner and ENC from simulations of the blocks alone. Each block runs with the netlist that the chain uses, so master_int and biquad1 are extracted and every other block is schematic. Its code is in model/ and it runs as the `model` bench, which also runs the transistor `locked` deck and prints the difference of the two corners as `agree_pct`. The specification holds that difference to 3 % at every corner. `make model-runs` runs it at the three corners:

```
signoff sim signoff/linphaseshaper.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/model
```

The model figures of this edition were read from the `model` runs of `signoff run signoff/linphaseshaper.toml` on these sources, which run the same bench at the same corners.

The model works in four steps.

1. Trim. The master integrator, loaded by its buffer, squarer and filter as in the tuning loop, is driven at 5 MHz at every code, at 27 C with 0.2 V of forward bias. Its unity-gain frequency follows from the gain as f_u = f_ref |A| / sqrt(1 - (|A| / A0)^2), where A0 is the master's gain at 100 kHz at the same code. The code is the one whose f_u lies nearest 5 MHz.
2. Lock. The same gain is taken over 0 to 0.45 V of forward bias in 25 mV steps at the corner temperature. The loop settles where |A| equals 1 + e, where e is the amplitude error of the two buffer, squarer and filter paths, found from two transients of those paths alone with equal sines and with one sine 2 % larger. The forward bias is interpolated in log |A|.
3. Shaper. Each biquad alone, at that bias and code, with the next stage as its load, gives its node admittance matrix Y from a test current into each node (Y is the inverse of the measured transimpedances). Node k has G_k + j w C_k on the diagonal, and the integrators' gm are the off-diagonal terms. Each biquad then has w0^2 = (G1 G2 + gf gb) / (C1 C2) and Q = w0 C1 C2 / (C1 G2 + C2 G1). The model's shaper is the product of the two biquads' transfers from their own inputs, and its -3 dB frequency and group delay are read as in `locked`.
4. ENC. The CSA's transimpedance from the detector, times the shaper, gives the pulse of a 2 ns charge by inverse transform on a 0.5 MHz grid. The output noise is S_1 |H2|^2 + S_2, where S_1 is the noise at biquad 1's output with the CSA pair driving it and S_2 is biquad 2's own noise at the output, both from `.noise`. The rail is ideal in the model, so the regulator's share is missing.

### Agreement with the transistors

From `make model-runs`, extracted chain.

| Corner | Code, model / transistors | Forward bias at lock (mV), model / transistors | Locked -3 dB frequency (MHz), model / transistors | agree_pct |
|---|---|---|---|---|
| tt | 14 / 13 | 236.9 / 177.7 | 39.59 / 39.48 | 0.26 |
| slow_cold | 4 / 3 | 290.0 / 204.6 | 40.43 / 40.12 | 0.77 |
| fast_hot | 28 / 28 | 283.8 / 289.6 | 39.24 / 39.33 | 0.25 |

At tt and slow_cold the model trims one code higher than the transistors. At the transistors' code its estimate of the master's unity-gain frequency lies 1.2 % (tt) and 2.4 % (slow_cold) above the frequency that the chain's AC trim search reads, and 0.5 % above at fast_hot. The extra code adds capacitance, which the model's lock makes up with 59 and 85 mV more forward bias, so the locked corners still agree within 0.77 %. At fast_hot, on the same code, the forward bias differs by 6 mV. The squarer pair's error e reads below 1e-7 % without mismatch. On the design before the rppd-fed dummy loads, with the master at twice its ratio (the planted fault `master_ratio`), the model picked code 31, put the well on its 0 V clamp and predicted 23.42 MHz at tt and 32.70 MHz at fast_hot, where the transistors read 23.45 and 32.71 MHz in the same `model` run on the patched copy. That fault run has not been repeated on the present design.

### Node capacitances and the biquads

From `make model-runs`, extracted chain, at each corner's model code and model lock. The capacitance is per side and counts everything on the node. The non-MIM part is that less the node's MIM (bank, fixed plate and buffer replica), which a separate held copy of those MIM instances gives.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| code | 14 | 4 | 28 |
| node 1, all / non-MIM (fF) | 778.0 / 442.0 | 562.6 / 431.6 | 1021.3 / 447.7 |
| node 2, all / non-MIM (fF) | 882.2 / 516.8 | 635.1 / 507.7 | 1163.7 / 522.7 |
| node 3, all / non-MIM (fF) | 468.8 / 258.2 | 335.6 / 248.3 | 620.5 / 267.0 |
| node 4, all / non-MIM (fF) | 622.4 / 343.3 | 446.4 / 332.3 | 823.7 / 353.3 |
| unit gm at 0 / lock / 400 mV (uS) | 182.3 / 205.1 / 223.8 | 124.0 / 149.1 / 160.6 | 240.4 / 268.7 / 282.3 |
| tuning slope at lock (% of gm per 100 mV) | 5.2 | 6.6 | 4.1 |
| master DC gain | 5.99 | 4.88 | 7.28 |
| biquad 1 f0 (MHz) and Q at 10 MHz | 43.25, 0.538 | 43.58, 0.540 | 43.50, 0.537 |
| biquad 1 f0 (MHz) and Q at 40 MHz | 44.87, 0.545 | 45.73, 0.549 | 44.74, 0.542 |
| biquad 2 f0 (MHz) and Q at 10 MHz | 62.27, 1.058 | 63.25, 1.065 | 61.67, 1.042 |
| biquad 2 f0 (MHz) and Q at 40 MHz | 62.89, 1.033 | 64.09, 1.032 | 62.14, 1.024 |
| locked -3 dB frequency (MHz) | 39.59 | 40.43 | 39.24 |
| group-delay deviation to 40 MHz (%) | 2.72 | 2.87 | 2.27 |

The unit's gm against well bias at each corner temperature is drawn below. The master's DC gain is 4.9 to 7.3, not the 8 of its design, so its damping is larger than planned. The model's trim takes that gain at each code, and the testbenches' trim search reads the unity-gain crossing itself, so neither depends on the design value. The rppd-fed dummies make each node's admittance depend on frequency, so biquad 1's f0 reads 3 to 5 % and its Q 1 to 2 % higher at 40 MHz than at 10 MHz.

![unit gm against well bias](plots/gm_well_bias.png)

### ENC from the model

From `make model-runs`, extracted chain, at the model's code and lock, against `enc` of the Noise section.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ENC, model (e- rms) | 209.3 | 217.2 | 228.9 |
| ENC, `enc` (e- rms) | 215.9 | 227.5 | 232.6 |
| main CSA, model (e-) | 144.7 | 137.5 | 171.9 |
| dummy CSA and low-pass, model (e-) | 49.4 | 31.0 | 73.3 |
| shaper, model (e-) | 143.0 | 165.2 | 132.0 |
| peak per electron, model (uV) | 2.687 | 2.755 | 2.668 |
| peaking time, model (ns) | 18.5 | 19.5 | 18.0 |

### Tuning range and locked corner over temperature

`make model-temperature` repeats steps 2 and 3 at 10, 27, 50 and 70 C on each corner's process and supply, with the code trimmed at 27 C, and also reads the shaper at 0, 200 and 400 mV of forward bias. It runs from the header and cells of `make model-runs` and writes build/records/temperature. These are model figures. The locked corner has not been simulated on the transistors at the temperatures between the corners.

| Process (corner) | Temperature (C) | Forward bias at lock (mV) | -3 dB frequency at 0 / 200 / 400 mV (MHz) | Locked (MHz) | Error |
|---|---|---|---|---|---|
| tt | 10 | 236.6 | 35.18 / 38.95 / 43.49 | 39.71 | -0.7 % |
| tt | 27 | 236.9 | 35.21 / 38.84 / 43.24 | 39.59 | -1.0 % |
| tt | 50 | 239.5 | 35.22 / 38.68 / 42.89 | 39.44 | -1.4 % |
| tt | 70 | 244.8 | 35.20 / 38.51 / 42.56 | 39.34 | -1.6 % |
| ss (slow_cold) | 10 | 290.0 | 33.75 / 38.17 / 43.49 | 40.43 | +1.1 % |
| ss (slow_cold) | 27 | 270.4 | 34.17 / 38.47 / 43.64 | 40.16 | +0.4 % |
| ss (slow_cold) | 50 | 242.7 | 34.77 / 38.89 / 43.88 | 39.87 | -0.3 % |
| ss (slow_cold) | 70 | 218.6 | 35.27 / 39.24 / 44.09 | 39.65 | -0.9 % |
| ff (fast_hot) | 10 | 185.4 | 36.29 / 39.57 / 43.53 | 39.31 | -1.7 % |
| ff (fast_hot) | 27 | 209.6 | 35.96 / 39.10 / 42.92 | 39.27 | -1.8 % |
| ff (fast_hot) | 50 | 246.8 | 35.50 / 38.46 / 42.08 | 39.23 | -1.9 % |
| ff (fast_hot) | 70 | 283.8 | 35.10 / 37.89 / 41.34 | 39.24 | -1.9 % |

The model trims the three processes to codes 14, 4 and 28. The locked corner stays within the specification's 6 % at every process and temperature of the record, and also within the 3 % of the stretch row. The loop holds each process within 2.0 % over 10 to 70 C (0.9 % on tt, 2.0 % on ss and 0.2 % on ff). The remaining error is the shaper's offset from the master at each process, about -1 % on tt, 0 on ss and -1.8 % on ff. No lock reaches a clamp. At ff and 70 C the lock sits at 284 mV, and 0.4 V of forward bias reaches 41.34 MHz.

![model over temperature](plots/model_temperature.png)

### Full linearity curve

`make model-linearity` runs the large-signal model of model/large_signal.py at each corner's model lock. Each transconductor is a table of its differential output current against its input and output voltages, from DC sweeps of the unit and of gm_input alone at the lock. The four nodes carry the model's capacitances, and the CSA is a linear step of Q/50 fF with a 50 ns decay. The network is integrated in time for 0.5 to 12 fC in steps of 0.5 fC.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak at 12 fC, large-signal model (mV) | 214.5 | 228.8 | 198.4 |
| nonlinearity over the row's seven charges, model (%) | 0.31 | 0.50 | 1.59 |
| nonlinearity over 1 to 12 fC in 0.5 fC steps, model (%) | 0.43 | 0.68 | 1.96 |
| nonlinearity, `linearity` on the transistors (%) | 1.42 | 0.25 | 2.98 |

This record fails to reproduce the transistors. The model lies 2.2 to 7.5 % above the transistors at 1 fC and 8 to 10 % above their 12 fC peak, and it misses the compression behind node 1 that sets the INL at fast_hot. It runs at the model's own code and lock, one code above the transistors' at tt and slow_cold. The tables hold every output at the trip point, so the common mode of node 1, which falls with the step in the circuit, is not in the model, nor are the CSA's own nonlinearity, the CMFB drives and the voltage dependence of the gate capacitance on each node. On the design before the rppd-fed dummy loads, holding the unit's input common mode 40 mV low in a scratch run moved the model's INL at tt by less than 0.05 %. The model's curve therefore does not stand in for the `linearity` bench.

![large-signal linearity](plots/model_linearity.png)

## Area

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| master_int | 385.56 | 94.81 | 36,555 |
| biquad1 | 169.66 | 125.65 | 21,317 |

The areas are the bounding boxes of the GDS files that `make layout` writes into build/layout, read with the klayout module, which prints the box in um:

```
$PYTHON_EXE -c 'import klayout.db as db; l = db.Layout(); l.read("build/layout/master_int.gds"); print(l.top_cell().dbbox())'
```

The CSAs, biquad 2, the regulator, the bias and the loop blocks other than the master are not drawn yet, so the area of the whole IP is not known.

![master integrator](master_int_layout.png) ![biquad 1](biquad1_layout.png)

## Rows not met

The rows of the transistor benches that are not met are listed here. signoff/pending gives the reason for each of them.

| Row | Figure | Limit | Reading | Run |
|---|---|---|---|---|
| linearity | linearity.inl_pct | at most 2 % | 2.98 % at fast_hot | `linearity` above, extracted chain |
| master_ratio_corners | gm_unit.master_ratio, sigma over mean, 10 samples | at most 2 % | 2.22 % at slow_cold (1.33 % at fast_hot, met) | `gm_unit` in `signoff run signoff/linphaseshaper.toml`, master_int extracted |

The drawn blocks alone meet their rows on these sources (`signoff run signoff/master_int.toml` and `signoff run signoff/biquad1.toml`, extracted): master_ugf reads 1.20, 1.61 and 3.50 % (at most 6 %) and biquad1_q 0.505, 0.497 and 0.510 (0.496 to 0.548) at tt, slow_cold and fast_hot.

The stretch rows gate nothing. f3db_stretch (38.8 to 41.2 MHz) is met at every corner, and enc_stretch (at most 180 e-) misses at every corner (see Noise above).
