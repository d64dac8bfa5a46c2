Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and had only the requirements and the plan. A second round read the revised plan against the specification and checked the first transistor netlists. A third round (R25 to R33) reproduced the corners and the drawn blocks and measured the locked corner's error sources. Each finding below has a failing case, a fix and the run that covers it. You can rerun a bench with ``signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0``. The last column says what that run showed, on the schematic with the master and biquad 1 extracted in the whole-chain benches, and the README's results table gives every row's figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - What it showed
   * - R1
     - Forward bias of the PMOS well alone moves inverter gm by 15 to 25 % over 0 to 0.4 V, about -7/+8 % around 0.2 V at fast_hot. At L = 0.5 um gm falls almost 10 % from 27 to 70 C at a fixed well, so the loop clamps and the corner sits low.
     - serious
     - Tuning range taken from kit sweeps. The unit's length and PMOS share are chosen so that drift plus a trim half-step stays within 70 % of the one-sided range at every corner.
     - ``gm_unit`` prints gm at 0, 0.2 and 0.4 V forward bias at 27 C and at the corner temperature. ``locked`` prints ``well_fb_mv``.
     - gm moves -9.4 %/+11.2 % around 0.2 V at tt (``gm_unit``). ``locked`` holds the well at 197 mV at tt, 229 at slow_cold and 317 at fast_hot.
   * - R2
     - The master integrator had no differential DC path. Its offset with a DC gain of 56 puts the output on a rail in about a quarter of samples, and its one-finger gain-enhancement pair can latch.
     - serious
     - The master is damped by a fixed-ratio transconductor to a DC gain near 8.
     - ``locked`` prints ``master_dc_mv`` for every corner and sample.
     - 0 mV without mismatch. A 5 mV offset at the master's input gave 29.6 mV at its output in the R11 run. The mismatch samples are in the sign-off run.
   * - R3
     - Squarer standing-current mismatch gives a corner error of 8 Vov sigma_Vt / A^2, about 7 % at 100 mV amplitude.
     - serious
     - Matched buffers raise the amplitude that the squarers see, the reference is 150 mV peak, and the squarers are sized for 0.7 %.
     - ``squarer_pair`` (plain ngspice, 10 seeds), then ``f3db_mismatch``.
     - 0.73 % rms over 10 samples at tt with the first-cut 50 kOhm load. Not rerun with the 80 kOhm load.
   * - R4
     - The output squarer loaded only the master node, so the shaper locked fast by C_sq / C_unit, 3 % or more at tt.
     - serious
     - Identical buffers ahead of both squarers. Their input capacitance is mirrored as fixed MIM on every shaper node, scaled by 40 MHz / f0.
     - ``locked`` at tt with the squarers connected.
     - 39.28 MHz at tt (``locked``, master and biquad 1 extracted).
   * - R5
     - A CMFB inverter in every unit gives a node driven by 3.92 units nearly four times the common-mode loop gain of the tested unit.
     - serious
     - One CMFB inverter per node pair, sized for equal CMFB gm over node capacitance at all four nodes.
     - ``cmfb_loop`` breaks the loop at each node inside the whole shaper, with Middlebrook's double injection.
     - Worst node 73.6 deg at tt, 79.9 at slow_cold, 68.5 at fast_hot.
   * - R6
     - The CSA drives the shaper single-ended with a 120 mV common-mode step, so unequal N and P strength leaves the first transconductor's even-order term.
     - serious
     - Biquad 1 has its own input transconductor whose N/P ratio cancels the second-order term at the CSA's DC level.
     - ``gm_unit`` prints the input transconductor's bow for a 240 mV step. Then ``linearity``.
     - The bow reads 3.65 % at tt, an expansion chosen against the compression behind node 1 (``doc/failures.md``). ``linearity`` is in the README.
   * - R7
     - The CSA output rests at its input's trip point, so its upward swing is only 0.14 to 0.19 V at fast_hot against the 0.24 V that 12 fC needs.
     - serious
     - The input PMOS gate's DC is split off the input through MIM, so the ceiling is two saturation voltages below the rail.
     - ``csa_loop`` prints ``headroom_mv`` at the 12 fC peak.
     - 92 mV at tt, 87 at slow_cold, 85 at fast_hot.
   * - R8
     - The power and ENC budgets described two different designs.
     - moderate
     - C_unit set from ENC first, then currents from measured gm/I.
     - ``enc`` at every corner and ``main`` for power at tt.
     - 3.06 mW at tt (``main``). ENC is in the README.
   * - R9
     - A one-finger master has a gm sigma of about 2.3 %.
     - serious
     - Superseded by R15 and R18.
     - ``gm_unit`` with ``master_ratio``, then ``f3db_mismatch``.
     - Superseded. The master is one cell of the unit (R15).
   * - R10
     - At lock the squarer difference carries a 10 MHz term that leaves 7 to 21 mV of ripple on ``vctrl``.
     - moderate
     - A loop filter pole between 0.5 and 1 MHz ahead of the error OTA.
     - ``main`` prints ``well_ripple_mv`` after lock.
     - 0.50 mV at tt (``main``).
   * - R11
     - The master's DC gain of 8 multiplies its input offset, and the squarers compare mean squares, so 5 mV of offset locks the shaper 7 % low.
     - serious
     - Each squarer is AC-coupled to its buffer through matched MIM with a common bias.
     - ``make records``: ``locked`` at tt with a bench-only 5 mV source at the master's input.
     - Built. With the source the search still trims to code 14, and the locked corner moves from 39.279 to 39.174 MHz, -0.27 % (``make records``, tt).
   * - R12
     - ``settle_us`` compared each output with its own final value, so a node pair latched near a rail passed ``startup``.
     - serious
     - The outputs and the common mode of every shaper node pair are compared with the operating point that the same deck solves first, and the whole window is reported if any ends more than 20 mV away.
     - ``startup`` at every corner. The fault ``startup_held_pair`` holds the first node pair at the rail in the transient only.
     - With the first pair started at 1.25 V by ``.ic`` the circuit recovered and ``settle_us`` read 5.5 us at tt. With the pair held at the rail it read 30 us, the whole window.
   * - R13
     - The trim preset lies inside the 6 % band, so a dead error OTA gives ``lock_us`` = 0 and lets ``f3db`` pass on the preset.
     - serious
     - ``main`` also releases ``vctrl`` from each end of the well range at enable and prints ``acquire_us``.
     - ``main`` at every corner, with the project row ``acquire`` (at most 20 us).
     - 7.70 us at tt, from 0.4 V and from 0 V to 196.8 and 197.5 mV (``main``).
   * - R14
     - The reset's noise charge is sqrt(kT Cf), 106 e- after the peak fraction, and the dummy CSA adds the same.
     - serious
     - The dummy reaches the shaper through an rhigh and MIM low-pass at 157 kHz.
     - ``enc`` prints the CSA, dummy and shaper shares.
     - See the README. The CSA pair alone is about 175 e- at tt on an ideal shaper, over its 130 e- share.
   * - R15
     - A 4-high series stack does not scale gm by 1/4, so the master-to-unit ratio is 8.43 at tt, 8.77 at slow_cold and 8.17 at fast_hot.
     - serious
     - Every signal device of the unit is the master's device with eight times its fingers.
     - ``gm_unit`` with ``master_ratio``, then ``f3db_mismatch``.
     - Built. The master is now four of the unit's cells on four node banks, so ``master_ratio`` is 2.000 at tt, slow_cold and fast_hot at 0, 0.2 and 0.4 V of well bias. Its sigma over mean is 1.54 % over 30 samples at tt (``gm_unit``, master_int extracted, ``signoff sim`` with ``--samples 30``).
   * - R16
     - The first-cut shaper's output noise was 562 uV rms at tt, 65 % of it flicker noise.
     - serious
     - The unit's and the CMFB's sizes are chosen from a sweep of drift, noise and ratio sigma.
     - ``enc`` at every corner.
     - Flicker cut by area (the CMFB drive flicker fell from 254 to 57 uV in a scratch ``.noise``). ``enc`` gives 212 e- at tt, 221 at slow_cold and 231 at fast_hot, within 250 e- and over the 180 e- stretch.
   * - R17
     - With the bank's 2.5:1 span fast_hot trims to code 31 and slow_cold to code 1.
     - moderate
     - See R20.
     - ``locked`` prints ``code`` and ``well_fb_mv``.
     - See the README's corner table.
   * - R18
     - No cell of eight identical master cells meets both R1 and a 1.2 % ratio budget.
     - serious
     - A stacked cell with the ratio by construction and as much area as the gate capacitance allows.
     - ``gm_unit`` with ``master_ratio``, then ``f3db_mismatch``.
     - Built with a 0.36 um PMOS finger for area. Against a one-cell master the ratio sigma read 3.07 % at tt over 30 samples and 4.15 % at slow_cold over 10 once the master was redrawn, since the master's own mismatch was sqrt(8) times the unit's. The master is now four cells wide on four banks of a C_unit node (36,555 um2), which halves its own mismatch. The ratio sigma reads 1.54 % at tt, 2.22 % at slow_cold and 1.33 % at fast_hot (``gm_unit``, master_int extracted, ``signoff sim`` with 30 and 10 samples). slow_cold is listed in ``signoff/pending``, since a longer NMOS drifts too far at fast_hot and eight master cells would double the master's area again.
   * - R19
     - The shaper's thermal noise alone is 364 uV at tt, with the CMFF, gain-enhancement and CMFB devices above the signal inverters.
     - serious
     - Flicker made negligible by area, and the other devices held to half of the signal inverters' thermal noise power.
     - ``enc`` prints the shares of each device group.
     - The CMFF, gain-enhancement and CMFB thermal noise power is 0.49 of the signal inverters' (scratch ``.noise`` of the shaper, tt). The shaper alone gives 383 uV at tt, over the 300 uV target.
   * - R20
     - The 2.5:1 bank cannot give two codes of margin at the corners.
     - moderate
     - The fixed part of each node centres the spread, and the loop absorbs the last code step.
     - ``locked`` prints ``code`` and ``well_fb_mv``.
     - The codes are 14, 4 and 29 at tt, slow_cold and fast_hot, with 197, 229 and 317 mV of forward bias, at least 83 mV from either end (``locked``, master and biquad 1 extracted). The well limit sits at 404 to 405 mV at every corner.
   * - R21
     - If only the main CSA were AC-coupled to ``gm_input``'s trip point, 0.08 to 0.30 V of offset would reach the shaper.
     - moderate
     - Both CSAs rest at ``gm_input``'s trip point (0.583 to 0.601 V) and stay DC-coupled.
     - ``main`` prints ``out_offset_mv`` before the pulse.
     - 0.003 mV at tt.
   * - R22
     - The dummy's low-pass ends its cancellation of rail noise above 0.3 MHz.
     - moderate
     - The regulator is in the ``enc`` bench's ``.noise``, and its share is printed.
     - ``enc`` prints ``enc_rail_e``.
     - The regulator alone gives 12.8 uV rms over 0.4 to 40 MHz at 1.1 mA (``regulator``, scratch ``.noise``). The ``enc`` share is in the README. A ``.noise`` run does not use the deck's AC sources, so the superposition of R28 does not touch it.
   * - R23
     - The master's input common mode was the bench reference's DC, while the shaper units sit at their trip point, so the locked corner depended on a level set outside the IP.
     - serious
     - ``frefp`` and ``frefn`` reach the master and its buffer through matched 1 pF MIM, biased from a self-biased unit on the tuned well.
     - ``make records``: ``locked`` at tt with the reference's DC at 0.45 V and at 0.8 V.
     - 39.279 MHz at both levels, the same as at 0.625 V to five digits (``make records``, tt).
   * - R24
     - A shaper node at 50 % gate capacitance and a master at 10 % shift their ratio by about 4 % at slow_cold and fast_hot.
     - serious
     - Every shaper node and the master node carry the same non-MIM fraction.
     - The unit's sizing note, then ``locked`` at slow_cold and fast_hot.
     - Built with the drawn wiring counted: the non-MIM fractions are 53.6 to 56.1 % of every shaper node and 55 % of the master at tt, and the shaper nodes track one another within 0.4 % from code 0 to 31 (scratch sum of extracted and schematic capacitances). The master's fixed plate is 15.5 fF below the nodes' share, which centres the locked corner in its window (``doc/failures.md``): 39.28, 40.80 and 38.72 MHz at tt, slow_cold and fast_hot (``locked``).
   * - R25
     - The built poles are not Bessel: biquad 1 near 41 MHz with Q 0.54 and biquad 2 near 59 MHz with Q 1.15, while a Bessel node 2 of biquad 1 allows about 325 fF of fixed capacitance and carries 535 fF. ``biquad1_q`` read 0.557, 0.570 and 0.542.
     - serious
     - One attempt at Bessel poles with biquad 1's damping on node 1 and node 2's wiring cut. It did not fit and was not kept (``doc/failures.md``). The pole set kept is stated in the README and the datasheet, with its 12 fC pulse against an ideal Bessel shaper of the same corner.
     - ``model`` prints each biquad's f0 and Q at the locked code. ``signoff run signoff/biquad1.toml``. ``make plots`` for the pulse.
     - With the damping on node 1, node 1 carried 511 fF of fixed capacitance and biquad 1 sat near 50 MHz with Q 0.50 at the master's code. biquad1_q met (0.515, 0.530, 0.500), but the chain read 38.41, 40.99 and 36.14 MHz with up to 6.8 % of group-delay deviation. As built, the model puts biquad 1 at 43.3 MHz with Q 0.538 and biquad 2 at 62.3 MHz with Q 1.06 at tt. biquad1_q now reads 0.505, 0.497 and 0.510 (R32), met. The 12 fC pulse peaks 18.1 ns after the charge against 16.9 ns for an ideal Bessel shaper of the same corner (39.50 MHz, 50 ns CSA decay), and is 49.0 ns wide at half peak against 43.6 ns (make plots, from linearity at tt).
   * - R26
     - The loop's own error reached 4 %: the master's unity-gain frequency at lock read 4.896 to 5.207 MHz over tt samples 1 to 6.
     - serious
     - Mismatch in one block at a time in a deck of the loop alone. The error OTA gave most of it (2.4 % sigma). Its pair is now 16/4 um and its mirrors have four times the area, the squarers run near weak inversion from a large diode of their own, which doubles their output for 1 % of amplitude, and the buffer tails are stacks of four 16/1 um devices. The buffer gain was already set mostly by its resistors (9.4 % more tail current moved it by 0.52 %), so its resistors were kept.
     - Scratch deck of the tuning loop alone over tt seeds 1 to 10. ``locked`` prints ``master_unity_mhz`` at every corner and sample.
     - Loop alone, sigma over 10 seeds: 3.03 % before (sample 2 never locked) and 0.67 % after, worst -1.20 %. By block after: squarers 0.33 and 0.47 %, OTA 0.18 %, buffers 0.10 and 0.08 %, master 0.04 %. In the chain, ``master_unity_mhz`` reads -1.4 to +1.4 % of 5 MHz at tt, -1.8 to +0.7 % at slow_cold and -1.5 to +2.2 % at fast_hot over the 30 samples (``.ci/run`` on 031e185), and -0.3 to +1.5, -0.7 to +1.0 and -0.3 to +2.3 % with the four-cell master (``.ci/run`` on 2c3bf3c).
   * - R27
     - The budget had no term for the shaper's own spread, and sample 6 sat 6.4 % below eight times its master's unity-gain frequency at every corner.
     - serious
     - Sample 6 was split in a scratch copy of the whole chain with the kit's draws kept per device and switched per part: the master's own cell gave -3.73 %, the shaper -2.65 % and the loop -1.3 %. Over seeds 1 to 10 at tt the shaper alone spreads 1.88 % (largest parts biquad 1's xint2, its CMFB and feedback unit, about 1 % each) and the master's unity-gain frequency alone 3.09 %. Longer CMFF and cross-pair devices did not lower the shaper's sigma (2.11 % at L = 2.4 um). A larger C_unit was not tried.
     - ``locked`` prints ``tracking_pct`` at every corner and sample. Scratch mismatch runs of the shaper alone at a fixed well.
     - ``tracking_pct`` over the 30 samples reads -4.2 to +1.4 % at tt, -3.0 to +4.3 % at slow_cold and -4.0 to +0.2 % at fast_hot, a sigma of 1.9, 2.4 and 1.6 %. f3db_mismatch is met: 38.45 to 40.76 MHz at tt, 38.85 to 41.56 at slow_cold and 38.03 to 40.94 at fast_hot (the signoff run of .ci/run on 031e185). With the four-cell master of R18 the samples are other dice, since the extracted netlist changed: tracking reads -5.5 to +1.6, -4.2 to +5.2 and -5.2 to -0.4 % (sigma 2.2, 2.8 and 1.6 %), and f3db_mismatch is met at 37.74 to 40.55, 38.12 to 41.78 and 37.93 to 40.28 MHz (``.ci/run`` on 2c3bf3c). Sample 4 is lowest at every corner. The master's own term fell, so the shaper's spread now sets most of the tracking error, and a larger C_unit is the remaining lever.
   * - R28
     - With the detector at ``ac 1`` beside the reference's ``ac 0.5``, an AC reading of the master read 145 MHz of unity-gain frequency. The recorded AC anomaly was most likely this.
     - moderate
     - Every AC reading keeps only its own path's source. The trim search is AC again: it reads the frequency where the master's gain falls through 1. The failure note is corrected.
     - ``make trim-compare`` runs both searches on every corner and sample of f3db_mismatch. ``locked`` with a 5 mV source at the master's input.
     - 27 of 33 dice got the same code. The other six differ by one code at near-ties, and in each the transient search read the same code 0.3 to 1.6 % higher, because it assumes a master DC gain of 8 where the master has 4.4 to 6.6. The AC search is used, since it reads the specification's own quantity. Under the 5 mV offset it picks code 14 and locks at 39.175 MHz (the transient search gave 39.174).
   * - R29
     - Over mismatch the group-delay deviation reached 10.4 % at slow_cold from a doublet below 1 MHz.
     - moderate
     - Checked with the sources separated. ``main`` prints ``tail_pct``.
     - ``locked`` over the mismatch samples, ``main`` at each corner.
     - The deviation is still there (up to 22.8 % at tt, 15.4 at slow_cold and 14.9 at fast_hot), and it sits at the sweep's first points: in tt sample 3 the delay is 7.70 ns at 100 kHz and 9.45 ns at 300 kHz, against 9.17 ns at every frequency without mismatch. That difference is 1.1 mrad of phase at 100 kHz. The pulse's level 1 us after its peak is -0.038, -0.050 and -0.002 % of the peak (``main``, no mismatch). ``main`` was not run over mismatch.
   * - R30
     - INL was 2.87 % at fast_hot because node 1 carries twice the step.
     - serious
     - Biquad 1's damping on node 1 (R25), recorded as an attempt.
     - ``linearity`` at every corner.
     - With the damping on node 1 the INL read 0.36, 0.36 and 0.57 %, but that biquad 1 was not kept (R25). As built the INL reads 1.42, 0.25 and 2.98 %, pending (`.ci/run` on 2c3bf3c).
   * - R31
     - CI took 1924 s in a clean clone.
     - moderate
     - The AC trim search of R28 in place of two to four transients a run, ``main``'s lock at the same 4 ns step limit as the others (its 12 fC peak moved 0.08 %), and the single-pulse runs printed at 0.2 ns (INL 1.38 % at tt either way). A 16 us lock was tried and dropped, because the slower loop of R26 then left 1.7 to 3.3 mV of drift over the last 3 us.
     - ``.ci/run`` in a fresh clone.
     - Unmet, see the README for the time. The spec group is bound by total CPU (about 19,700 CPU-seconds, 10,400 of them in the 33 ``locked`` runs), not by one long run. A lock started at the locked vctrl and released at enable, with its start corrected by secant steps on the error OTA's current, was refused by its own settle test at every corner (scratch decks at tt, slow_cold and fast_hot). The reference's start-up through the 1 MOhm and 1 pF couplings knocked vctrl about 26 mV away by 2.2 us, it was still 2 to 4 mV off at 12 us, and the loop rings with a period near 14 us. The trim, the lock and the band runs were left as they are.
   * - R32
     - Biquad 1's Q rose where the trim leaves a low gm, and the locked corner spread 5.4 % over the corners while the master locked within 0.5 %.
     - serious
     - Each node's loss (the units' output conductance over omega C) and the units' lag move over process, so the slow_cold integrators sat about 2.5 degrees behind those of fast_hot at 40 MHz (scratch node admittances at each corner's code). Each integrator node's dummy gate load now hangs from the node through rppd (3.4, 3.5 and 3.0 kOhm on nodes 1, 3 and 4). The series RC's loss is largest where the dummy is the largest part of the node, at the low codes of slow corners. Nodes 1 and 3 were cut 4 and 6 % to restore Q, and the master's plate went back to the nodes' share (21.8 fF).
     - ``locked`` at every corner, ``signoff run signoff/biquad1.toml`` and ``signoff run signoff/master_int.toml``.
     - The corner reads 39.50, 40.05 and 39.50 MHz at tt, slow_cold and fast_hot, a spread of 1.4 %. biquad1_q reads 0.505, 0.497 and 0.510, met. Resistors in series with the bank bits made the spread worse (scratch deck). master_ugf reads 0.40, 3.06 and 4.18 %. With the four-cell master of R18 the corner reads 39.48, 40.12 and 39.33 MHz, a spread of 2.0 %, and master_ugf 1.20, 1.61 and 3.50 % (``.ci/run`` on 2c3bf3c).
   * - R33
     - Two fast_hot samples locked at the well clamp (405 and 416 mV).
     - moderate
     - Re-centred by the master's plate of R32, which moves every code down by one, and by the AC search, which no longer leans to the higher code.
     - ``locked`` prints ``well_fb_mv`` for every sample.
     - The codes are 13, 3 and 28 without mismatch. Over the samples the forward bias reads 156 to 236 mV at tt and slow_cold and 237 to 343 mV at fast_hot, at least 57 mV from either end, with codes from 2 to 30. With the four-cell master the samples lock at 179 to 348 mV, at least 52 mV from either end, with codes from 2 to 30 (``.ci/run`` on 2c3bf3c).
   * - R45
     - With en high at power-up the wells reached 644 mV of forward bias, and no document named the ramp or polarity.
     - moderate
     - Datasheet and README name them.
     - Scratch ``startup`` copies.
     - Beyond 0.41 V for 6.6 us (tt).

A short unit length helps R1 but hurts R6 and R9. The choice made for the unit is written in its netlist, and ``doc/failures.md`` records what was tried.
