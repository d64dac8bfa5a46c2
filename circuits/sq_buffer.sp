* squarer buffer
.subckt sq_buffer inp inn outp outn pbias nbias vreg vss

* degenerated input pair
xin1 outn inp src1 vss sg13_lv_nmos w=10u l=0.3u ng=2  $ wide and short for gm/I, so the resistors set most of the gain
xin2 outp inn src2 vss sg13_lv_nmos w=10u l=0.3u ng=2  $ same as xin1
xdegen src1 src2 vss rppd w=2u l=154u                  $ 20 kOhm sets the gain by resistor ratio, wide for 0.1 % matching

* source currents
* Each tail is a stack of four 1 um devices, so it keeps the nbias device's length
* with 16 times the area. With 4 um2 tails the buffers' own mismatch gave 0.34 % of
* amplitude error, with these stacks 0.11 % (squarer pair deck, tt, 30 samples). A
* single 16/4 um device carried far more than 10 uA, so the length is kept at 1 um.
xtail1a src1 nbias tail1b vss sg13_lv_nmos w=16u l=1u ng=4     $ 64 um2 a stack, 10.3 uA at tt
xtail1b tail1b nbias tail1c vss sg13_lv_nmos w=16u l=1u ng=4   $ same as xtail1a
xtail1c tail1c nbias tail1d vss sg13_lv_nmos w=16u l=1u ng=4   $ same as xtail1a
xtail1d tail1d nbias vss vss sg13_lv_nmos w=16u l=1u ng=4      $ same as xtail1a
xtail2a src2 nbias tail2b vss sg13_lv_nmos w=16u l=1u ng=4     $ same as xtail1a
xtail2b tail2b nbias tail2c vss sg13_lv_nmos w=16u l=1u ng=4   $ same as xtail1a
xtail2c tail2c nbias tail2d vss sg13_lv_nmos w=16u l=1u ng=4   $ same as xtail1a
xtail2d tail2d nbias vss vss sg13_lv_nmos w=16u l=1u ng=4      $ same as xtail1a

* loads
xload1 vreg outn vss rppd w=2u l=415u                  $ 54 kOhm gives a gain near 2.5 and a 0.56 V drop
xload2 vreg outp vss rppd w=2u l=415u                  $ same as xload1
.ends sq_buffer
