Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and had only the requirements and the plan. A second round read the revised plan against the specification and checked the first transistor netlists. Each finding below has a failing case, a fix and the run that covers it. You can rerun a bench with ``signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0``. The last column says what that run showed, on the schematic with the master and biquad 1 extracted in the whole-chain benches, and the README's results table gives every row's figure.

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
     - Built. ``master_ratio`` is 8.000 at tt, slow_cold and fast_hot at 0, 0.2 and 0.4 V of well bias. Its sigma over mean is 1.86 % over 30 samples at tt (``gm_unit`` in the sign-off run).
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
     - Built with a 0.36 um PMOS finger for area. The ratio sigma is 1.86 % at tt and 2.87 % at slow_cold (``gm_unit`` in the sign-off run), over the 2 % of the budget at slow_cold, since a longer NMOS drifts too far at fast_hot. Listed in ``signoff/pending``.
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

A short unit length helps R1 but hurts R6 and R9. The choice made for the unit is written in its netlist, and ``doc/failures.md`` records what was tried.
