* first biquad
* f0 near 43 MHz and Q near 0.54 at the master's code. Node 1 is the integrator node, node 2 the output.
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
* non-MIM share as the master node and node 2 (54 to 57 % with the drawn wiring).
* They hang from the node through rppd. The series RC's loss is largest where the
* dummy is the largest part of the node, at the low codes of slow corners, and its
* phase lead there offsets the units' larger lag, so Q holds over process. The
* dummy shrinks with node 1's MIM, so the node keeps its non-MIM share.
xdg1p vreg n1p_dg vreg vwell sg13_lv_pmos w=44.88u l=0.36u ng=66
xdg1n vreg n1n_dg vreg vwell sg13_lv_pmos w=44.88u l=0.36u ng=66
xrdg1p n1p n1p_dg vss rppd w=0.5u l=6.46u               $ 3.4 kOhm at tt, least corner spread with Q in range
xrdg1n n1n n1n_dg vss rppd w=0.5u l=6.46u               $ same as xrdg1p

* node capacitance
* Each node is a fixed fraction of the master's node at every code (0.961 and 1.104).
* The drawn units put about 510 fF of gate, junction and wire capacitance on node 2,
* so node 2 takes the least ratio that keeps its fixed part in step with the master,
* with the smallest base plate and no separate buffer replica. Node 1 then sets Q
* near 0.54 with the dummy loss, and the second biquad is fitted round it for the
* 40 MHz corner and a flat group delay.
xbank1 n1p n1n t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.964 base=8.8
xbank2 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=1.108 base=6.4

* buffer input replica, 20 fF scaled by 40/57.21
xsq1p n1p vss cap_cmim w=3.0u l=3.0u ; 14.0 fF squarer buffer replica
xsq1n n1n vss cap_cmim w=3.0u l=3.0u ; 14.0 fF squarer buffer replica
.ends
