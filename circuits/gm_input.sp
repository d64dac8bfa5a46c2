* input transconductor
* The CSA drives this stage single-ended, and node 1 carries about twice the input
* step while its common mode falls with it. At full scale the falling side of node 1
* reaches 0.35 V, where a long NMOS here leaves saturation and the units behind node 1
* compress, so the 12 fC peak fell 10 % below the 1 fC gain.
* The NMOS is at the kit's minimum length, whose threshold is the highest of the lv
* devices (reverse short-channel effect). It stays saturated at the low drain and runs
* in moderate inversion at the CSA's rest level, so its rise with the step offsets the
* compression behind node 1. The PMOS keeps L = 0.75 um for flicker noise and carries
* most of the gm, and its width was swept against the shaper's peaks from 1 to 12 fC.
* With the short NMOS, gm follows the unit's across corners within 6 % (27 % before).
.subckt gm_input inp inn outp outn vreg vwell vss

* signal inverter from inp to outn
xna1 outn inp vss vss sg13_lv_nmos w=0.268u l=0.13u ; minimum length keeps the drain saturated
xpa1 outn inp vreg vwell sg13_lv_pmos w=2.01u l=0.75u ; 7.5 times NMOS width nulls the chain's bow
xna2 outn inp vss vss sg13_lv_nmos w=0.268u l=0.13u
xpa2 outn inp vreg vwell sg13_lv_pmos w=2.01u l=0.75u

* signal inverter from inn to outp
xnb1 outp inn vss vss sg13_lv_nmos w=0.268u l=0.13u
xpb1 outp inn vreg vwell sg13_lv_pmos w=2.01u l=0.75u
xnb2 outp inn vss vss sg13_lv_nmos w=0.268u l=0.13u
xpb2 outp inn vreg vwell sg13_lv_pmos w=2.01u l=0.75u

* common-mode feedforward loads
* Loads and gain enhancement pair match the unit, so node 1 sees a unit's load.
xnc1 outp outp vss vss sg13_lv_nmos w=0.3u l=1.2u
xpc1 outp outp vreg vwell sg13_lv_pmos w=0.6u l=1.2u
xnc2 outn outn vss vss sg13_lv_nmos w=0.3u l=1.2u
xpc2 outn outn vreg vwell sg13_lv_pmos w=0.6u l=1.2u

* gain enhancement pair
xnx1 outn outp vss vss sg13_lv_nmos w=0.3u l=1.2u
xpx1 outn outp vreg vwell sg13_lv_pmos w=0.6u l=1.2u
xnx2 outp outn vss vss sg13_lv_nmos w=0.3u l=1.2u
xpx2 outp outn vreg vwell sg13_lv_pmos w=0.6u l=1.2u
.ends
