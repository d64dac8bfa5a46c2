* first biquad
* Bessel pair f0 = 57.21 MHz, Q = 0.5219. Node 1 is the integrator node, node 2 the output.
.subckt biquad1 inp inn outp outn t4 t3 t2 t1 t0 vreg vwell vss

* input transconductor into node 1
xin inp inn n1p n1n vreg vwell vss gm_input

* node 1 to node 2
xint2 n1p n1n outp outn vreg vwell vss gm_unit

* node 2 back to node 1, inverted
xfb outn outp n1p n1n vreg vwell vss gm_unit

* damping at node 2, two units
xdamp1 outn outp outp outn vreg vwell vss gm_unit
xdamp2 outn outp outp outn vreg vwell vss gm_unit

* common-mode feedback, drive scaled with node capacitance
xcm1 n1p n1n n1p n1n vreg vwell vss cmfb size=1.26
xcm2 outp outn outp outn vreg vwell vss cmfb size=1.42

* dummy gate load
* The unit's PMOS fingers serve as gate capacitors, so node 1 carries the same
* non-MIM share as the busiest node.
xdg1p vreg n1p vreg vwell sg13_lv_pmos w=46.24u l=0.36u ng=68
xdg1n vreg n1n vreg vwell sg13_lv_pmos w=46.24u l=0.36u ng=68

* node capacitance
* Each node is a fixed fraction of the master's node at every code (0.795 and 0.817),
* fitted for a flat group delay with the units' output conductance and gate coupling.
* About half of each node is gate, junction and wire capacitance, and the fixed MIM
* makes up the rest at code 15.
xbank1 n1p n1n t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.795 base=14
xbank2 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.817 base=21

* buffer input replica, 20 fF scaled by 40/57.21
xsq1p n1p vss cap_cmim w=3.0u l=3.0u ; 14.0 fF squarer buffer replica
xsq1n n1n vss cap_cmim w=3.0u l=3.0u ; 14.0 fF squarer buffer replica
xsq2p outp vss cap_cmim w=3.0u l=3.0u ; 14.0 fF squarer buffer replica
xsq2n outn vss cap_cmim w=3.0u l=3.0u ; 14.0 fF squarer buffer replica
.ends
