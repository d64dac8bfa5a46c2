* master integrator
.subckt master_int inp inn outp outn t4 t3 t2 t1 t0 vreg vwell vss

* signal inverter from inp to outn
* Four cells of the unit, the same finger and stack with ng=4. One cell put the
* master's own mismatch at sqrt(8) times the unit's and the ratio sigma near 3 %,
* and four bring it to 1.5 % (gm_unit, tt, 30 samples).
xna1 outn inp na1 vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xna2 na1 inp na2 vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xna3 na2 inp na3 vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xna4 na3 inp vss vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xpa1 outn inp pa1 vwell sg13_lv_pmos w=2.72u l=0.36u ng=4
xpa2 pa1 inp pa2 vwell sg13_lv_pmos w=2.72u l=0.36u ng=4
xpa3 pa2 inp pa3 vwell sg13_lv_pmos w=2.72u l=0.36u ng=4
xpa4 pa3 inp vreg vwell sg13_lv_pmos w=2.72u l=0.36u ng=4

* signal inverter from inn to outp
xnb1 outp inn nb1 vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xnb2 nb1 inn nb2 vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xnb3 nb2 inn nb3 vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xnb4 nb3 inn vss vss sg13_lv_nmos w=0.76u l=0.18u ng=4
xpb1 outp inn pb1 vwell sg13_lv_pmos w=2.72u l=0.36u ng=4
xpb2 pb1 inn pb2 vwell sg13_lv_pmos w=2.72u l=0.36u ng=4
xpb3 pb2 inn pb3 vwell sg13_lv_pmos w=2.72u l=0.36u ng=4
xpb4 pb3 inn vreg vwell sg13_lv_pmos w=2.72u l=0.36u ng=4

* common-mode loads
xnc1 outp outp vss vss sg13_lv_nmos w=1.44u l=5.5u      $ about half the master gm
xpc1 outp outp vreg vwell sg13_lv_pmos w=2.88u l=5.5u   $ about half the master gm
xnc2 outn outn vss vss sg13_lv_nmos w=1.44u l=5.5u      $ same as xnc1
xpc2 outn outn vreg vwell sg13_lv_pmos w=2.88u l=5.5u   $ same as xpc1

* cross pair, leaves one eighth of gm as damping
xnx1 outn outp vss vss sg13_lv_nmos w=1.44u l=8u        $ load less gm/8 less the stacks' gds
xpx1 outn outp vreg vwell sg13_lv_pmos w=2.88u l=8u     $ load less gm/8 less the stacks' gds
xnx2 outp outn vss vss sg13_lv_nmos w=1.44u l=8u        $ same as xnx1
xpx2 outp outn vreg vwell sg13_lv_pmos w=2.88u l=8u     $ same as xpx1

* dummy gate load
* The unit's PMOS fingers serve as gate capacitors, so this node carries the same
* non-MIM share (54 % with the buffer input and the drawn wiring) as the shaper nodes.
* The replica and the buffer's coupled input stay single, so the dummy makes up
* three times their load on top of four cells' share.
xdgp vreg outp vreg vwell sg13_lv_pmos w=244.8u l=0.36u ng=90
xdgn vreg outn vreg vwell sg13_lv_pmos w=244.8u l=0.36u ng=90

* trim banks
* Each bank is that of a C_unit node, switches included, so the four follow the
* shaper's banks at every code. The fixed parts bring the node, buffer input and
* drawn wiring included, to four times 818 fF at code 15.
xbank0 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=1 base=21.8
xbank1 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=1 base=21.8
xbank2 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=1 base=21.8
xbank3 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=1 base=21.8

* next-stage replica
xnext outp outn nextp nextn vreg vwell vss gm_unit
xnextload nextp nextn vss rppd w=1u l=77u               $ 20 kOhm holds the replica's gain near 2

.ends master_int
