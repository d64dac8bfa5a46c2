* second biquad
* Bessel pair f0 = 64.13 MHz, Q = 0.8055. Node 3 is the integrator node, node 4 the output.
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
xcm3 n3p n3n n3p n3n vreg vwell vss cmfb size=1.21
xcm4 outp outn outp outn vreg vwell vss cmfb size=1.05

* node capacitance
* Node 3 is 1.06 and node 4 0.95 of 562 fF (node 4 counts the 50 fF load), which
* sets Q with one damping unit. Code 13 gives f0 at tt.
xbank3 n3p n3n t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.756 base=310
xbank4 outp outn t4 t3 t2 t1 t0 vreg vss cap_bank scale=0.655 base=235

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
