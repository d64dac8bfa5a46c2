* nauta transconductor unit
.subckt gm_unit inp inn outp outn vreg vwell vss

* finger sweep
* Each signal device is the master's finger with ng=8, so the unit is eight master
* cells and, with the master four cells wide, the master ratio is 2 by construction.
* The finger was chosen from a kit sweep of one stack side against a one-cell master
* (scratch deck, schematic, well at 0.2 V forward bias):
*
*   finger N, P (W/L um)        gate   ff drift    ff range   ratio sigma
*                               (fF)   27->70 C    at 70 C    tt, 30 samples
*   0.2/0.18, 0.4/0.18            35    -1.5 %      +9.0 %     3.4 %
*   0.26/0.25, 0.68/0.36          98    -5.9 %      +7.9 %     2.3 %
*   0.32/0.288, 0.64/0.288        88    -6.2 %      +7.9 %     1.9 %
*   0.34/0.32, 0.6/0.36          103    -7.2 %      +7.7 %     1.9 %
*   0.36/0.324, 0.72/0.324       111    -7.0 %      +7.7 %     1.6 %
*   0.19/0.18, 0.68/0.36          89    -3.9 %      +8.6 %     3.4 %
*
* A long NMOS finger matches well but drifts past 70 % of the well range at ff and
* 70 C. A long PMOS finger gives the area with little drift. The last row is used.
* It puts about half of biquad 1's output node in gate capacitance, gives 201 uS at
* tt and 27 C, and spreads -29 % at ss and +32 % at ff at 27 C. Its NMOS sets most
* of the ratio sigma, which stayed near 2.7 % for the differential pair against one
* master cell and is 1.5 % against four (gm_unit, tt, 30 samples).

* signal inverter from inp to outn
xna1 outn inp na1 vss sg13_lv_nmos w=1.52u l=0.18u ng=8 ; short NMOS keeps the drift flat
xna2 na1 inp na2 vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xna3 na2 inp na3 vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xna4 na3 inp vss vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xpa1 outn inp pa1 vwell sg13_lv_pmos w=5.44u l=0.36u ng=8 ; long PMOS carries the gate area
xpa2 pa1 inp pa2 vwell sg13_lv_pmos w=5.44u l=0.36u ng=8
xpa3 pa2 inp pa3 vwell sg13_lv_pmos w=5.44u l=0.36u ng=8
xpa4 pa3 inp vreg vwell sg13_lv_pmos w=5.44u l=0.36u ng=8

* signal inverter from inn to outp
xnb1 outp inn nb1 vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xnb2 nb1 inn nb2 vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xnb3 nb2 inn nb3 vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xnb4 nb3 inn vss vss sg13_lv_nmos w=1.52u l=0.18u ng=8
xpb1 outp inn pb1 vwell sg13_lv_pmos w=5.44u l=0.36u ng=8
xpb2 pb1 inn pb2 vwell sg13_lv_pmos w=5.44u l=0.36u ng=8
xpb3 pb2 inn pb3 vwell sg13_lv_pmos w=5.44u l=0.36u ng=8
xpb4 pb3 inn vreg vwell sg13_lv_pmos w=5.44u l=0.36u ng=8

* common-mode feedforward loads
* The loads and the gain enhancement pair carry about a quarter of gm each, so their
* thermal noise stays near half of the signal inverters'. They are equal, and the
* stacks' output conductance keeps gout positive. L = 1.2 um keeps their flicker
* noise and their gm mismatch small without loading the nodes too much.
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
