# Design failures

Each entry gives what failed, its cause and the fix. Every figure comes from the schematic, with the drawn master and biquad 1 extracted in the whole-chain benches once they were drawn, from the bench that the entry names, run with `signoff sim signoff/linphaseshaper.toml BENCH --corner CORNER --samples 0`, or from a single-block ngspice deck where no bench is named.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| squarer | The squarer pair implied a 1.4 % rms locked error over 10 mismatch samples at tt, twice the 0.7 % share. | Each squarer biased its gates from a diode of its own, so that diode's Vt mismatch counted twice. | Both squarers take their gate bias from the shared nbias line through rhigh resistors. The pair now implies 0.73 % rms. |
| sq_buffer | The buffer gain was half of the intended value. | The rppd loads were drawn at 25 kOhm instead of 50 kOhm by a length and width slip. | The resistors were lengthened. |
| gm_unit | At L = 0.18 um the CMFF loads and the gain-enhancement pair had a mismatch sigma of 8.8 uS in their gm difference, more than the whole output conductance, so the net conductance could go negative. | Short devices match poorly. | The CMFF loads and the cross pair use L = 0.5 um, about 3 uS sigma, with the cross pair 3 % above the load. |
| master_int | A 4-series stack of the unit finger gives 0.956 of a quarter finger at tt, 0.922 at ss and 0.977 at ff, not exactly one eighth of the unit. | Series stacking changes each device's bias, so it does not scale gm exactly. | The master's bank is scaled by 0.948 at tt. Process still leaves about +3.6 % at ss and -2.2 % at ff, which is open. |
| squarer_pair bench | The measure of the difference failed. | ngspice `meas` does not take `v(a,b)`. | A `let` vector is made first and measured. |
| regulator, bias, csa | Not written in the first pass. | The work ran out of time. The CSA design also needs a decision. With the NMOS gate on the input and the PMOS gate split, the output rests near the NMOS Vgs (0.35 to 0.5 V), where a 1 MOhm PMOS reset runs in weak inversion and its decay depends on amplitude. | Open. A strong-inversion reset whose gate tracks the midpoint of input and output is the first candidate. |
| gm_input | At L = 0.18 um the input transconductor left a 1.9 to 3.2 % mid-step bow for a 240 mV single-ended step at ss or ff, whatever its N/P ratio. | Short devices are far from square law, so no ratio cancels the even-order term at every corner. | L = 0.5 um with a P/N width ratio of 2.63. The bow is 1.1 % or less (`gm_unit` bench). |
| cap_bank | With the bank centred on code 15, fast_hot reached only 41 MHz at code 31 at 27 C. | The gm/C spread over process uses almost the whole 2.5:1 span. | Two LSB of fixed capacitance were added per node, so tt now trims to code 13. fast_hot still needs code 31, which is open. |
| cmfb | Weakening both inner diodes of the CMFB inverter (L = 1 um) cut the phase margin to 38 deg at fast_hot. | The second diode added a low-frequency pole inside the common-mode loop. | Only the sense diode is weakened. The worst node now has 69 deg at fast_hot (`cmfb_loop`). |
| shaper benches | A `meas` result printed as a `name = value` line, which sign-off reads as a figure, and its value was lost after the next analysis. | ngspice prints every `meas` result, and each analysis starts a new plot. | The benches interpolate vectors and echo only the figures. |
| regulator | After a 10 us supply ramp the rail overshot to 1.80 V at tt. | The pass gate starts at 0 V, and the 2.5 uA first stage slews the 20 pF Miller capacitor at only 0.13 V/us, slower than vdda rises. | A comparator clamp trips about 40 mV above vref and pulls the gate up. The rail now peaks at 1.315 V and is within 2 % 1.27 us after the ramp. |
| regulator | With the first clamp the rail fell to 0.60 V after a 1.5 to 0.1 mA load step at tt. | The clamp's unlimited pull-up drove the pass gate to vdda. | The clamp mirrors only its excess above 3 uA, times eight, so it pulls at most 16 uA. The rail now ends at 1.264 V. |
| regulator | Rail noise was 35 uV rms over 0.4 to 40 MHz at tt. | A 1 kOhm nulling resistor put its own noise straight onto the rail, and a 5 uA first stage drove only 10 pF of Miller capacitance. | The resistor was removed, which keeps the phase margin near 90 deg, the Miller capacitor went to 20 pF and the first stage to a 2.5 uA long-channel pair. The rail now carries 12.8 uV rms. |
| regulator | A separate gain stage ahead of the pass gate made the loop unstable at 0.1 mA. | It adds a third pole below the output pole of the light load. | The pass device is the Miller second stage of the error amplifier. |
| bias | The nbias unit carried 5.9 uA instead of 5 uA at tt. | Channel-length modulation of HV mirrors at L = 2 um, with drains 1.2 V apart. | HV mirrors at L = 4 um. The unit now carries 4.94 uA. |
| csa | With 0.15 um input fingers the trip-point self-bias left the input NMOS in triode at fast_hot. | Narrow-width threshold shift. | 0.35 um fingers at L = 0.5 um. |
| csa | The NMOS cascode went into triode at fast_hot. | Its gate was tied to the replica PMOS gate. | Its gate is taken from a tap on the replica's resistor string. |
| csa | With its gate at vss the PMOS reset changed its decay time constant by -15 % from 1 to 12 fC. | The reset runs in weak inversion near the 0.58 V rest level, so it discharges at nearly constant current. | Its gate follows half of the output step through a MIM divider. The change is now -0.8 to -4.2 % (`csa_loop`). |
| csa | A complementary NMOS and PMOS reset was linear, but the step rose over 10 ns and overshot Q/Cf by 10 %. | The 57 um NMOS channel's distributed capacitance. | Dropped in favour of the PMOS reset with a following gate. |
| csa | The loop crossed over at 40 MHz with a shallow slope. | The cascode gates were not decoupled. | MIM decoupling on both cascode gates. The margin is now 91 to 96 deg. |
| csa | The split-gate bias resistor added 164 e- as a 1 MOhm thin-oxide PMOS and 140 e- at 11 MOhm. | Its noise current reaches the input through the coupling capacitor like a second reset, and the thin-oxide device adds gate tunnelling noise. | A thick-oxide PMOS of about 15 MOhm. It still adds 72 e- at tt and 116 e- at fast_hot, which is open. |
| csa_loop, cmfb_loop benches | The return ratio `1/(vb1 + vb2 iv1/vb1) - 1` was off by up to 42 dB on a test loop with a finite impedance across the probe, and read 279 deg of margin on a loop with 16 deg. | It takes the probe current from the voltage run, which holds only when nothing couples back into the sense side. | Both benches use Middlebrook's double-injection form. The shaper's and the CSA's figures moved by at most 0.2 deg. |
| error_ota | The master locked 3.2 % high. | Plain mirrors gave a DC gain near 40, so the input offset followed vctrl (1.3 mV at 0.3 V, 6.7 mV at 0.5 V). | Low-voltage cascode mirrors. The offset is now at most 0.6 mV from 0.3 to 1.0 V at tt, ss and ff. |
| error_ota | The input pair sat in triode. | The squarer outputs rested at 0.93 to 1.01 V. | The squarer load went from 50 to 80 kOhm, which puts the outputs near 0.75 V. |
| error_ota | From the 0 V end of the well range the loop had reached only 175 mV of its 191 mV at 25 us. | A 5 pF loop capacitor gave a loop time constant near 6 us. | 1.5 pF. The loop now acquires from both ends within 12.4 us at tt (`tuning_loop`). |
| well_bias | Before enable the preset sat at 188 mV instead of 200 mV. | The error OTA's output current flowed through the preset's 50 kOhm. | The OTA's tail is cut while en is low, and the divider top went from 5.7 to 5.9 um. The preset is now 198.9 mV at tt, 186.5 at ss and 209.0 at ff (27 C). |
| master_int | After the reference was coupled through MIM onto the trip-point bias, tt trimmed to code 9 and the loop locked the shaper at 45.4 MHz (`locked`, tt). | The master's gm falls 3.3 % from 0.625 V to the trip point, and its stack already gave less than an eighth of the unit, so at code 13 it gave 4.49 MHz against 5 MHz. | The master's bank went from base 400 fF and scale 0.948 to base 353 fF and scale 0.836, so tt trims to code 13 again. The stack's spread across process is still open. |
| main bench | The lock band phase stopped with an invalid `vlock`. | A `meas` result lives in its analysis's plot, and the acquisition transients had started new plots. | The locked vctrl is kept in a control-language variable. |
| main bench | At a locked corner of 45 MHz the bench stopped with "forced sweep does not span the lock band" and printed no power or pulse. | The sweep covered only 0.12 V of vctrl around the locked value. | The sweep now covers the whole well range, an edge beyond it is open, and a band that no forward bias reaches gives the whole window. |
| enc bench | The bench stopped with "noise sweep does not span the band". | A sweep of 20 points a decade from 1 kHz ends on a grid point, 1.995 GHz, short of 2 GHz. | The sweep runs to 2.5 GHz and the integration stops at 2 GHz. |
| trim search | With a 5 mV source at the master's input the AC trim search chose code 31 and the chain locked at 28.8 MHz. | An AC run answers every AC source of the deck at once. The detector's current source carried `ac 1` (1 A) beside the reference's `ac 0.5`, so the master's AC reading was mostly the CSA's response to 1 A, and the offset only made that visible. The cause first recorded here (an AC rail impedance of 4.2 kOhm against 114 Ohm in a transient) was most likely the same superposition, although the rail's AC impedance was not read again. | Every AC reading now keeps only its own path's source (`alter @idet[acmag] = 0` before the master's runs). With that, the AC trim search picks code 14 under the 5 mV offset and the chain locks at 39.175 MHz, where the transient search had given 39.174 MHz (`LOCKED_MASTER_OFFSET=5e-3 signoff sim signoff/linphaseshaper.toml locked --corner tt --samples 0`). The search is AC again. |
| well_bias | At slow_cold the loop stopped at 321 mV of forward bias, short of the 0.4 V end, while the master needed 392 mV at code 0 (`tuning_loop`). With the OTA pulling fully down the bias reached only 367 to 372 mV at the three corners (deck of error_ota and well_bias). | The clamp was an NMOS follower on vctrl in weak inversion. Its gate-source voltage did not track the follower's PMOS, and it drew current far below 0.4 V, which the loop had to supply as an error. | A comparator against a 0.4 V divider tap cuts the OTA's pull-down through a switch in series with its cascode. The bias now stops at 404 to 405 mV at tt, slow_cold and fast_hot with 7 to 8 mV of relaxation ripple, and the comparator draws nothing from the loop below that. |
| master_int | The locked corner is 44.2 MHz at slow_cold and 36.9 MHz at fast_hot, with the master on frequency (`locked`). | The master's 4-high stack gives a gm ratio to the unit that moves over process (R15), and its bank is rescaled at tt only. | Open. The master is rebuilt from eight of the unit's cells by construction. |
| shaper | INL is 3.2 to 3.6 % over 1 to 12 fC (`linearity`), while the CSA alone stays within 1 %. | The shaper compresses the 213 mV single-ended step, from 16.5 mV/fC at 1 fC to 12.8 mV/fC at 12 fC. | Open. |
| lock transient | With a 5 ns step limit the loop locked at 212.5 mV of forward bias, 13 mV above the 199.5 mV of a 2 ns limit, at tt. | The squarers' mean squares carry the integration error of too few points per reference cycle. | The lock keeps the 2 ns limit. The locked, enc and linearity benches stop the lock at 20 us, since 15 us left 2.8 to 3.1 mV of drift at fast_hot and slow_cold, and refuse a run whose bias moved by more than 2 mV over its last 3 us. |
| tuning | The tuning loop alone locked the master 1.98 % below 5 MHz at slow_cold and never entered its 1 % band (`tuning_loop`). | The master's output rests 57 mV below its input at slow_cold (37 mV at fast_hot), so the output buffer's tail sat at 0.185 V against 0.233 V in the input buffer, in triode, and the two buffers' gains differed. | Both buffers take their inputs through matched 1 pF MIM biased from the trip-point reference. The error is now -0.44 % and acquisition takes 7.8 us at slow_cold. |
| gm_unit layout | The drawn unit coupled outp to outn by 48.6 fF and inn to outp by 16.2 fF, so biquad 1's node 2 carried 240 fF across its pair and no code reached 57.21 MHz (`biquad1`, extracted). | Complementary tracks ran side by side over the cell's 80 um. | The outputs meet on bars on opposite sides of the cell, with vss and vreg shields between complementary tracks. Every complementary coupling is now below 0.8 fF. |
| cap_bank layout | The 10 um fixed plate fell under the MIM minimum at bases of 14 and 21 fF (six KLayout errors). | The plate's length scaled with the base at a fixed width. | The fixed plate is a square solved from the kit's area and edge terms, within 0.2 % of the base. |
| master_int layout | The drawn master's outputs carried 150 and 127 fF of wiring, 55.6 fF of it between the two, and tt trimmed to code 6 in the whole chain (`locked`). | Output routes looped round the cell edge side by side. | The outputs run on two separated metal4 lines, with 2.9 fF between them, and the dummy gate loads are re-centred on the drawn wiring. |
| csa | The main CSA gave 183 of 248 e- at tt, the PMOS reset alone 153 e- (`enc`). | The thin-oxide PMOS model carries 1.85 times thermal channel noise, and the reset's noise charge is sqrt(1.85 kT Cf) whatever its resistance. | The reset is 0.75 MOhm of rhigh in series with a 0.25 MOhm PMOS whose gate follows about an eighth of the output step. The CSA now gives 149 e- at tt. |
| csa | The bias chain gave about 50 e- at tt (scratch `.noise`). | Cascode-gate noise reaches the input at gds/gm of the short input PMOS, and the string passed it up to 7 MHz. | 0.3 MOhm of rhigh ahead of each cascode decoupling capacitor. |
| csa | A series reset with its PMOS gate at vss changed the decay by -9.5 % from 1 to 12 fC at tt (scratch `csa_loop` deck). | The PMOS conducts less as its drain-source voltage grows. | Its gate follows about an eighth of the output, and the change is now -0.24 to +0.65 %. |
| gm_input | The shaper's INL was 3.06 % at tt (`linearity`). | Node 1 of biquad 1 carries about twice the single-ended step and its common mode falls, so the L = 0.75 um NMOS of gm_input, with a 0.27 V threshold, left saturation at the peak. Its first N/P ratio had been chosen with its outputs held at a fixed voltage, which hid that swing. | A 0.268/0.13 um NMOS, whose 0.46 V threshold keeps it saturated and whose moderate-inversion expansion offsets the compression behind node 1, with a PMOS 7.5 times as wide, chosen against the shaper's peaks. INL is 1.72 % at tt and 0.51 % at slow_cold. At fast_hot it stays near 3.2 %, where node 1 to node 2 compresses by 5.7 %; ratios from 6 to 12 and a 0.5 um PMOS gave 2.87 to 3.07 % (scratch deck with the CSA pair). |
| master_int | With one dummy finger a side on the drawn master, tt trimmed to code 20 (`master`, extracted). | Cutting the dummies removed about 160 fF while the redrawn wiring added only 77 fF. | 43 fingers a side and a base of 21.8 fF bring tt back to code 15. |
| biquad1 | Node 2 could not stay at 0.817 of the master node at every code. | Its unit gates and drawn tracks give a fixed part of 535 fF, more than 0.817 of the master's. | Node 2 takes 1.104 of the master node without its buffer replica, node 1 sets Q, and biquad 2 is refitted round it. biquad1_q then reads 0.557 at tt, over its 0.548 limit (pending). |
| cap_bank layout | A fixed plate of 1.21 to 1.26 um lost its top-plate contact, and LVS found an unmatched top plate. | The plate was too small for the TopVia1 and its enclosure. | A 2 um plate at least (base 6.4 fF or more). |
| gm_input layout | The resized gm_input failed LVS. | Its NMOS and PMOS now have different lengths, and the script drew one length. | Separate NMOS and PMOS lengths in layout/gm_input.tcl. |
| whole-chain benches | The locked corner read 48.0 MHz and 11.5 % of group-delay deviation at tt (`locked`). | The command benches listed their cells without biquad1, so the chain ran biquad 1 from its schematic, while its node values had been refitted for the drawn block's wiring. | biquad1 is in the cell list of `locked`, `main`, `enc` and `linearity`. `locked` reads 40.13 MHz and 1.40 % at tt with the extracted biquad 1. |
| whole-chain benches | A `locked` run took 16 minutes alone at tt, and the 33 runs of `f3db` and `f3db_mismatch` held CI over an hour. | Half of each time step went to the Sparse solver's factorisation of the extracted chain. | The KLU solver: 8.5 minutes a run. |
| whole-chain benches | With KLU the forced operating point read 40.57 MHz at tt where Sparse read 40.13, and at slow_cold the lock transient's operating point failed. | KLU flags the high-impedance nodes (the bottom plates of open bank bits, the CSA's reset gate bias) as singular, so gmin and source stepping failed and the pseudo-transient fallback stopped with the open bits' plates at 0.6 V instead of the 0 V that their switches' leakage gives. | `rshunt=1e12`, 1 pA/V on every node. KLU then converges by gmin stepping, and `locked` reads 40.13 MHz at tt as Sparse does. |
| master_int | With the extracted biquad 1 the locked corner was 42.33 MHz at slow_cold, 0.16 % inside the 42.4 MHz limit, while fast_hot read 39.27 and tt 40.13 (`locked`). | The chain reads about 5.5 % higher at slow_cold than at tt, with 3.6 % of group-delay deviation, while the master locks within 0.5 %, so the slaves' shape and damping most likely move with process; this was not traced further. | The master's fixed plate is 6.3 fF instead of 21.8 fF. A fixed 15.5 fF is a larger share of the node at the low codes where slow corners trim. `locked` reads 39.28 / 40.80 / 38.72 MHz at tt / slow_cold / fast_hot (codes 14 / 4 / 29), 2.9 % or more inside the window. |
| biquad1 | A node 1 large enough to bring biquad1_q under 0.548 at slow_cold raised the chain's group-delay deviation to 5.6 to 6.4 % at tt (scratch fit during the node refit, shaper AC with the drawn biquad 1). | A larger node 1 lowers biquad 1's f0 with its Q, and biquad 2 alone could not restore the flat delay. | Not taken; node 1 stays at 1.004 of the master's share. |
| biquad1 | biquad1_q stayed at 0.557 at tt, over its 0.548 limit (`signoff run signoff/biquad1.toml`, extracted). | Q is set by node 2 over node 1 and the two damping units, and node 2 cannot shrink below its 535 fF of fixed gate and track capacitance. | Tried in a scratch AC deck of the shaper with the extracted biquad 1 at tt (code 14, 197 mV of forward bias), whose baseline reads 38.73 MHz and 1.65 %. An eighth of a unit more damping on node 2 brings Q to 0.523 (0.549 in the same deck before), but the shaper falls to 35.9 MHz with 6.6 % of group-delay deviation. Refitting biquad 2 gave 4.4 % at best with node 4 alone, and 1.13 % with node 3 raised 34 %, where the corner is 33.4 MHz; the master would then need 14 % less capacitance, which only its dummy gates could give, against the equal non-MIM share of R24. Kept as drawn, pending. |
| enc | The `enc` bench stopped with "Noise simulation is not (yet) supported with 'option KLU'". | ngspice's noise analysis runs only on the Sparse solver. | The bench switches to Sparse (`option sparse`) after the lock and before the noise run. |
| lock transient | A `locked` run still took 8.5 minutes on KLU, so CI ran about an hour. | Gear integration damps the 5 MHz reference by an amount that grows with the step, which is why the lock had needed a 2 ns limit (the lock transient entry above). | Trapezoidal integration with a 4 ns limit, in the trim search too. At tt a scratch copy of `locked` trims through the same codes with unity-gain estimates within 0.006 %, locks at 196.76 mV against 196.77 and reads 39.278 MHz against 39.279, in 3.5 minutes. `main` keeps 2 ns in the lock transient that carries its pulse. |
| model, large-signal | The large-signal model put the INL at 0.29 % at tt and 1.52 % at fast_hot, where `linearity` reads 1.38 and 2.87 %, and its 12 fC peak 6 to 7 % above the transistors' (`make model-linearity`). | Most likely the common mode of node 1, which falls with the step in the circuit while the model's tables hold every output at the trip point, with the CSA's own nonlinearity and the voltage dependence of the node gate capacitance. A 40 mV lower input common mode on the unit moved the model's INL by less than 0.05 % (scratch run). | Open. The record is kept as the model's figure and does not stand in for the `linearity` bench. |
| tuning loop | With the loop locked and only the reference driving, the master's unity-gain frequency spread 3.0 % (sigma) over tt mismatch samples 1 to 10 of the tuning loop alone, and sample 2 never locked (scratch deck of the loop alone, mismatch in one block at a time). | The error OTA's 4/2 um pair and 2 um2 mirrors gave 2.9 mV of offset sigma, 2.4 % of the error, against the squarers' 2.5 mV for 1 % of amplitude. The squarers gave 0.6 and 0.7 % and the buffers' tails 0.3 % each. | The OTA's pair is 16/4 um and its mirrors have four times the area. The squarers run near weak inversion from their own large diode, which doubles their output for 1 % of amplitude, and the buffer tails are stacks of four 16/1 um devices. The same deck reads 0.67 % sigma and -1.20 % at worst. |
| error_ota | With the larger squarer output the loop rang after enable, the forward bias swinging from 152 to 217 mV before it settled (`tuning_loop`, tt). | The loop gain had doubled with the same 1.5 pF loop capacitor. | 3.4 pF. `tuning_loop` acquires in 6.2, 9.1 and 7.3 us at tt, slow_cold and fast_hot. |
| biquad1 | With its damping moved to node 1, biquad 1 met biquad1_q (0.515, 0.530 and 0.500) and the chain's INL fell to 0.36, 0.36 and 0.57 %, but the chain read 38.41, 40.99 and 36.14 MHz with 5.1, 6.7 and 6.8 % of group-delay deviation at tt, slow_cold and fast_hot (`locked`, `linearity`, `signoff run signoff/biquad1.toml`, extracted). | Node 1 then carries four unit outputs and the input stage, 511 fF of fixed capacitance, so biquad 1 sits near 50 MHz with Q 0.50 at the master's code, far from the Bessel 57.21 MHz. No refit of biquad 2 or of node 2 then gave both a flat delay and a centred corner at all three corners (scratch AC grids of the shaper at each corner's code and lock bias), and the corner spread over the corners grew from 5.4 to 12.6 %. | Not kept. Biquad 1's damping stays on node 2. |
| lock transient | With the 3.4 pF loop capacitor, fast_hot samples 1 and 9 were refused after a 20 us lock, their well bias still moving by 2.02 and 2.46 mV over the last 3 us (`locked`, 10 samples). A 16 us lock, tried to shorten CI, was refused at slow_cold and fast_hot without mismatch. | The slower loop settles in about 20 us from the trim preset where the well must move 100 mV or more. | The command benches lock for 25 us, as `main` does. The same samples then drift by 0.04 and 0.17 mV. |
| gm_unit | master_ratio_tt, met at 1.86 % over 30 samples, read 3.07 % after master_int was redrawn with its restored plate, and master_ratio_corners 4.15 % at slow_cold and 2.37 % at fast_hot (`signoff run` of `.ci/run`). | The re-extracted master lists its devices in another order, so each fixed seed draws another die. The cell's true ratio sigma is near 2.7 to 3 % (the unit's finger sweep, and 3.09 % for the master's unity-gain frequency alone over 10 seeds in a scratch deck), so the earlier figure was a favourable draw. | The master is four unit cells (ng=4) on four banks of a C_unit node, with loads and cross pair four times as wide, so its own mismatch falls by half and the ratio is 2 by construction. master_ratio reads 1.54 % over 30 samples at tt, 2.22 % over 10 at slow_cold and 1.33 % at fast_hot (`gm_unit`, master_int extracted). slow_cold stays pending. |
| master_int | The first four-cell master, with 77 dummy fingers a side, read its unity-gain frequency 2.7 % above the one-cell master's at code 15 (`master_ugf` at tt, extracted). | The dummy count was estimated from the replica's and buffer's gate load and an assumed wiring of 200 fF a side, where the drawn outputs carry 164 fF. | 85 fingers, then 90 (next entry). |
| master_int | The second four-cell master (85 dummy fingers a side), sized so that `master_ugf` read within 0.04 % of the one-cell master at code 15, trimmed the chain one code higher and locked at 38.87, 39.28 and 38.84 MHz at tt, slow_cold and fast_hot, against 39.50, 40.05 and 39.50 (`locked`). | The master's outputs carry about 20 fF each in the chain that `master_ugf` leaves out, from the buffers' coupling MIM and their bias resistors. That load was 2.4 % of a one-cell node and is 0.6 % of a four-cell node. | Five more dummy gate fingers (90 of 2.72/0.36 um a side). The chain trims to codes 13, 3 and 28 again and locks at 39.48, 40.12 and 39.33 MHz (`locked`). master_ugf reads 1.20, 1.61 and 3.50 %. |
| lock transient | A lock started at a predicted vctrl, released at enable and stopped after 12 to 13 us, was refused by its own settle test at tt, slow_cold and fast_hot, so every run fell back to the full 25 us lock and took longer (scratch copies of `locked`). | The reference's start-up through the 1 MOhm and 1 pF couplings knocked vctrl about 26 mV off its locked value within 2.2 us, whatever the start, and the loop rings with a period near 14 us. Secant steps on the error OTA's current came 1 us after each step, before vctrl had settled, and one went 27 mV the wrong way. | Not kept. The benches lock for 25 us from the trim preset. |
| master_ratio fault | After a comment line in circuits/master_int.sp was reworded, the planted `master_ratio` patch no longer applied (`patch --dry-run` on a copy). | The patch carries the comment as context around the signal devices. | The patch was regenerated from the current sources, and both master_int patches were dry-run before the CI run. |
| well_bias | With en high from the start of a 10 us supply ramp, the wells reached 644 mV of forward bias at tt and 509 mV at fast_hot, and stayed beyond 0.41 V for 6.6 and 4.1 us (scratch copies of `startup`, code 01111). | vctrl starts at 0 V and the follower puts vwell about one gate-source voltage above it. The 0.4 V comparator acts through the error OTA, so it limits nothing until the OTA has charged the loop capacitor. | Open in the circuit. The datasheet tells you to hold en low at power-up. With en raised 2 us after the ramp the forward bias peaked at 306 mV at tt. |
| regulator, csa | A 1 us supply ramp drove vreg to 1.88 V at tt and 2.05 V at fast_hot. After a 1 ms ramp the CSA output still sat 31 mV off its working point 20 us later at tt (scratch decks). | The regulator's overshoot clamp is sized for the 10 us ramp of `startup`. The cause of the slow-ramp offset was not traced in these runs. | Open in the circuit. The datasheet names the 10 us ramp that the start-up figures hold for. |
