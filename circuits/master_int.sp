* master integrator
.subckt master_int inp inn outp outn t4 t3 t2 t1 t0 vreg vwell vss

* signal inverter from inp to outn
* One cell of the unit, the same finger and stack with ng=1.
xna1 outn inp na1 vss sg13_lv_nmos w=0.19u l=0.18u
xna2 na1 inp na2 vss sg13_lv_nmos w=0.19u l=0.18u
xna3 na2 inp na3 vss sg13_lv_nmos w=0.19u l=0.18u
xna4 na3 inp vss vss sg13_lv_nmos w=0.19u l=0.18u
xpa1 outn inp pa1 vwell sg13_lv_pmos w=0.68u l=0.36u
xpa2 pa1 inp pa2 vwell sg13_lv_pmos w=0.68u l=0.36u
xpa3 pa2 inp pa3 vwell sg13_lv_pmos w=0.68u l=0.36u
xpa4 pa3 inp vreg vwell sg13_lv_pmos w=0.68u l=0.36u

* signal inverter from inn to outp
xnb1 outp inn nb1 vss sg13_lv_nmos w=0.19u l=0.18u
xnb2 nb1 inn nb2 vss sg13_lv_nmos w=0.19u l=0.18u
xnb3 nb2 inn nb3 vss sg13_lv_nmos w=0.19u l=0.18u
xnb4 nb3 inn vss vss sg13_lv_nmos w=0.19u l=0.18u
xpb1 outp inn pb1 vwell sg13_lv_pmos w=0.68u l=0.36u
xpb2 pb1 inn pb2 vwell sg13_lv_pmos w=0.68u l=0.36u
xpb3 pb2 inn pb3 vwell sg13_lv_pmos w=0.68u l=0.36u
xpb4 pb3 inn vreg vwell sg13_lv_pmos w=0.68u l=0.36u

* common-mode loads
xnc1 outp outp vss vss sg13_lv_nmos w=0.36u l=5.5u      $ about half the master gm
xpc1 outp outp vreg vwell sg13_lv_pmos w=0.72u l=5.5u   $ about half the master gm
xnc2 outn outn vss vss sg13_lv_nmos w=0.36u l=5.5u      $ same as xnc1
xpc2 outn outn vreg vwell sg13_lv_pmos w=0.72u l=5.5u   $ same as xpc1

* cross pair, leaves one eighth of gm as damping
xnx1 outn outp vss vss sg13_lv_nmos w=0.36u l=8u        $ load less gm/8 less the stacks' gds
xpx1 outn outp vreg vwell sg13_lv_pmos w=0.72u l=8u     $ load less gm/8 less the stacks' gds
xnx2 outp outn vss vss sg13_lv_nmos w=0.36u l=8u        $ same as xnx1
xpx2 outp outn vreg vwell sg13_lv_pmos w=0.72u l=8u     $ same as xpx1

* dummy gate load
* The unit's PMOS fingers serve as gate capacitors, so this node carries the same
* non-MIM share (54 % with the buffer input and the drawn wiring) as the shaper nodes.
xdgp vreg outp vreg vwell sg13_lv_pmos w=29.24u l=0.36u ng=43
xdgn vreg outn vreg vwell sg13_lv_pmos w=29.24u l=0.36u ng=43

* trim bank
* The bits are those of a C_unit node. The fixed part brings the node, buffer input
* and drawn wiring included, to 818 fF at code 15, the same non-MIM share as the
* shaper nodes, so the node ratios hold at every code.
xbank outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=1 base=21.8

* next-stage replica
xnext outp outn nextp nextn vreg vwell vss gm_unit
xnextload nextp nextn vss rppd w=1u l=77u               $ 20 kOhm holds the replica's gain near 2

.ends master_int
