# Design failures

Each entry gives what failed, its cause and the fix.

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
