* squarer buffer
.subckt sq_buffer inp inn outp outn pbias nbias vreg vss

* degenerated input pair
xin1 outn inp src1 vss sg13_lv_nmos w=10u l=0.3u ng=2  $ wide and short for gm/I, so the resistors set most of the gain
xin2 outp inn src2 vss sg13_lv_nmos w=10u l=0.3u ng=2  $ same as xin1
xdegen src1 src2 vss rppd w=2u l=154u                  $ 20 kOhm sets the gain by resistor ratio, wide for 0.1 % matching

* source currents
xtail1 src1 nbias vss vss sg13_lv_nmos w=4u l=1u ng=2  $ two nbias units, 10 uA
xtail2 src2 nbias vss vss sg13_lv_nmos w=4u l=1u ng=2  $ same as xtail1

* loads
xload1 vreg outn vss rppd w=2u l=415u                  $ 54 kOhm gives a gain near 2.6 and a 0.54 V drop
xload2 vreg outp vss rppd w=2u l=415u                  $ same as xload1
.ends sq_buffer
