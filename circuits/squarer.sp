* squarer
.subckt squarer inp inn out pbias nbias vreg vss

* input coupling
xcoup1 inp gate1 cap_cmim w=33u l=33u                  $ 1.6 pF, six times the gate load
xcoup2 inn gate2 cap_cmim w=33u l=33u                  $ same as xcoup1
xfeed1 gate1 nbias vss rhigh w=0.5u l=200u             $ 590 kOhm puts the high-pass corner near 0.15 MHz
xfeed2 gate2 nbias vss rhigh w=0.5u l=200u             $ same as xfeed1

* square-law pair
xsq1 out gate1 vss vss sg13_lv_nmos w=4u l=10u         $ 40 um2 holds Vt mismatch near 0.6 mV
xsq2 out gate2 vss vss sg13_lv_nmos w=4u l=10u         $ same as xsq1

* load
xload vreg out vss rppd w=2u l=614u                    $ 80 kOhm drops the output near 0.75 V, where the error OTA's pair stays saturated
.ends squarer
