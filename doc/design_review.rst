Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and had only the requirements and the plan. Each finding below has a failing case, a fix and the run that covers it. The last column names the bench that prints the figure, so you can rerun it with ``signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0``. The status column says what that run shows in the current schematic, and the README's results table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Forward bias of the PMOS well alone moves inverter gm by 15 to 25 % over 0 to 0.4 V, about -7/+8 % around 0.2 V at fast_hot. At L = 0.5 um gm falls almost 10 % from 27 to 70 C at a fixed well, so the loop clamps and the corner sits low.
     - serious
     - Tuning range taken from kit sweeps. The unit's length and PMOS share are chosen so that drift plus a trim half-step stays within 70 % of the one-sided range at every corner.
     - ``gm_unit`` prints gm at 0, 0.2 and 0.4 V forward bias at 27 C and at the corner temperature. ``locked`` prints ``well_fb_mv`` for every corner and sample.
   * - R2
     - The master integrator had no differential DC path. Its offset with a DC gain of 56 puts the output on a rail in about a quarter of samples, and its one-finger gain-enhancement pair can latch.
     - serious
     - The master is damped by a fixed-ratio transconductor to a DC gain near 8. The 0.8 % magnitude shift at 5 MHz is fixed by ratio.
     - ``master_dc`` prints ``master_dc_mv`` (block bench). ``locked`` is to print it for 10 samples at every corner once the probe is in the chain.
   * - R3
     - Squarer standing-current mismatch gives a corner error of 8 Vov sigma_Vt / A^2, about 7 % at 100 mV amplitude, so many mismatch samples fail.
     - serious
     - Matched buffers raise the amplitude the squarers see, the reference is 150 mV peak, and the squarers are sized for 0.7 %.
     - ``squarer_pair`` with equal inputs prints the implied locked error, then ``f3db_mismatch``.
   * - R4
     - The output squarer loaded only the master node, so the shaper locked fast by C_sq / C_unit, 3 % or more at tt.
     - serious
     - Identical buffers ahead of both squarers. Their input capacitance is a fixed master load, mirrored as fixed MIM on every shaper node scaled by 40 MHz / f0.
     - ``locked`` at tt with the squarers connected.
   * - R5
     - A CMFB inverter in every unit gives a node driven by 3.92 units nearly four times the common-mode loop gain of the tested unit, and 1 to 24 degrees of margin.
     - serious
     - One CMFB inverter per node pair, sized for equal CMFB gm over node capacitance at all four nodes.
     - ``cmfb_loop`` breaks the common-mode loop at each of the four nodes inside the whole shaper and prints the worst margin.
   * - R6
     - The CSA drives the shaper single-ended with a 120 mV common-mode step. Unequal N and P strength leaves the first transconductor's even-order term, giving 1.4 to 2.8 % INL at the extreme corners.
     - serious
     - Biquad 1 has its own input transconductor whose N/P ratio cancels the second-order term at the CSA's DC level over the well range.
     - ``gm_unit`` prints the input transconductor's error for a single-ended 240 mV step. Then ``linearity`` at every corner.
   * - R7
     - The CSA output rests at its input's trip point, so its upward swing is about the magnitude of Vtp less a cascode saturation voltage, only 0.14 to 0.19 V at fast_hot against the 0.24 V that 12 fC needs.
     - serious
     - The DC level of the PMOS gate is taken off the input, so the ceiling is two saturation voltages below the rail.
     - ``csa_loop`` prints ``headroom_mv`` at the 12 fC peak at every corner. Then ``linearity``.
   * - R8
     - The power and ENC budgets described two different designs. The shaper alone is about 190 e- at C_unit = 0.4 pF.
     - moderate
     - C_unit set from ENC first (0.8 pF, about 200 uS), then the currents from measured gm/I.
     - ``enc`` at every corner and ``main`` for power at tt.
   * - R9
     - A one-finger master has a gm sigma of about 2.3 %, so one of 30 mismatch samples fails with about 70 % probability.
     - serious
     - The master transconductor is a series-parallel array of the unit's fingers with a ratio sigma of at most 1.2 %, checked over well bias and temperature.
     - ``master_dc`` prints ``master_ratio`` at 0, 0.2 and 0.4 V forward bias. Then ``f3db_mismatch``.
   * - R10
     - At lock the squarer difference carries a 10 MHz term as large as the signal, which leaves 7 to 21 mV of ripple on ``vctrl``.
     - moderate
     - A loop filter pole between 0.5 and 1 MHz ahead of the error OTA.
     - ``main`` prints ``well_ripple_mv`` after lock.

A short unit length helps R1 but hurts R6 and R9. The choice made for the unit is written in its netlist, and ``doc/failures.md`` records what was tried.
