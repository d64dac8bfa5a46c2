* squarer
.subckt squarer inp inn out pbias nbias vreg vss

* input coupling
xcoup1 inp gate1 cap_cmim w=40u l=40u                  $ 2.4 pF, grown with the pair's gate area
xcoup2 inn gate2 cap_cmim w=40u l=40u                  $ same as xcoup1

* gate bias
* The pair is biased near weak inversion from its own diode, fed through a resistor
* from the rail. From nbias it ran at 0.18 V of overdrive, where
* its Vt mismatch gave about 0.6 % of amplitude error for each squarer and the output
* moved only 2.5 mV for 1 % of amplitude. The law is no longer square, which is
* harmless because both squarers see the same amplitude at lock.
xbiasres vreg bias vss rhigh w=0.5u l=380u             $ 1 MOhm, 0.9 uA at tt
xbiasdiode bias bias vss vss sg13_lv_nmos w=24u l=15u  $ four pair widths at the pair's length, 360 um2 for matching
xfeed1 gate1 bias vss rhigh w=0.5u l=200u              $ 590 kOhm puts the high-pass corner near 0.1 MHz
xfeed2 gate2 bias vss rhigh w=0.5u l=200u              $ same as xfeed1

* squaring pair
xsq1 out gate1 vss vss sg13_lv_nmos w=6u l=15u         $ 90 um2 holds Vt mismatch near 0.4 mV
xsq2 out gate2 vss vss sg13_lv_nmos w=6u l=15u         $ same as xsq1

* load
xload vreg out vss rppd w=1u l=1720u                   $ 450 kOhm puts the output near 0.85 V, where the error OTA's pair stays saturated
.ends squarer
