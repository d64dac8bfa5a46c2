* second biquad
* f0 near 62 MHz and Q near 1.06, fitted round the first biquad. Node 3 is the integrator node, node 4 the output.
.subckt biquad2 inp inn outp outn t4 t3 t2 t1 t0 vreg vwell vss

* input unit into node 3
xint1 inp inn n3p n3n vreg vwell vss gm_unit

* node 3 to node 4
xint2 n3p n3n outp outn vreg vwell vss gm_unit

* node 4 back to node 3, inverted
xfb outn outp n3p n3n vreg vwell vss gm_unit

* damping at node 4
xdamp outn outp outp outn vreg vwell vss gm_unit

* common-mode feedback, drive scaled with node capacitance
xcm3 n3p n3n n3p n3n vreg vwell vss cmfb size=0.98
xcm4 outp outn outp outn vreg vwell vss cmfb size=1.45

* dummy gate loads
* The unit's PMOS fingers serve as gate capacitors, so nodes 3 and 4 carry the same
* non-MIM share as the master node and biquad 1 (about 54 %). Each hangs from its
* node through rppd, as in the first biquad, so that the loss of the series RC
* holds Q over process. Node 3's dummy shrinks with its MIM, so the node keeps its
* non-MIM share.
xdg3p vreg n3p_dg vreg vwell sg13_lv_pmos w=28.56u l=0.36u ng=42
xdg3n vreg n3n_dg vreg vwell sg13_lv_pmos w=28.56u l=0.36u ng=42
xdg4p vreg outp_dg vreg vwell sg13_lv_pmos w=25.84u l=0.36u ng=38
xdg4n vreg outn_dg vreg vwell sg13_lv_pmos w=25.84u l=0.36u ng=38
xrdg3p n3p n3p_dg vss rppd w=0.5u l=6.68u               $ 3.5 kOhm at tt
xrdg3n n3n n3n_dg vss rppd w=0.5u l=6.68u               $ same as xrdg3p
xrdg4p outp outp_dg vss rppd w=0.5u l=5.63u             $ 3 kOhm at tt
xrdg4n outn outn_dg vss rppd w=0.5u l=5.63u             $ same as xrdg4p

* node capacitance
* Each node is a fixed fraction of the master's node at every code (0.585 and 0.778,
* node 4 counting the 50 fF load), fitted for a flat group delay of the whole shaper
* with the dummy loss. About half of each node is gate, junction and wire capacitance,
* and the fixed MIM makes up the rest.
xbank3 n3p n3n t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.587 base=4.9
xbank4 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.781 base=11.6

* buffer input replica, 20 fF scaled by 40/64.13
xsq3p n3p vss cap_cmim w=2.83u l=2.83u ; 12.5 fF squarer buffer replica
xsq3n n3n vss cap_cmim w=2.83u l=2.83u ; 12.5 fF squarer buffer replica
xsq4p outp vss cap_cmim w=2.83u l=2.83u ; 12.5 fF squarer buffer replica
xsq4n outn vss cap_cmim w=2.83u l=2.83u ; 12.5 fF squarer buffer replica

* wire loads
xw3p n3p vss cparasitic c=5f
xw3n n3n vss cparasitic c=5f
xw4p outp vss cparasitic c=5f
xw4n outn vss cparasitic c=5f
.ends
