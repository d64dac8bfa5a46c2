* trim capacitor bank
* Each side of the node pair gets its own MIM bits to vss through an NMOS switch
* with its source on vss. The switch then sees the full 1.25 V gate drive, and the
* common-mode and differential node capacitances trim together.
* scale sets the bits (scale=1 gives a 22.4 fF LSB, for a C_unit node of 0.8 pF).
* base is the fixed MIM per side in fF, set by the owner of the node from its other
* capacitance so that the node spans 2.5:1 over codes 0 to 31. The open switches
* of the bank add about 10 fF. Every node reaches its design capacitance at code 15
* at tt, and the gm/C spread at 27 C takes codes near 4 (ss) to 28 (ff).
.subckt cap_bank p n t4 t3 t2 t1 t0 vreg vss scale=1 base=440

* fixed part
* A square plate keeps both sides at 1.2 um or more, above the kit's MIM minimum, for any
* base from 2.5 fF up.
* The side solves 1.5 fF/um2 of area plus 0.04 fF/um of edge for base, on a 10 nm grid.
.param side={floor((sqrt(0.0256+6*base)-0.16)/3*100+0.5)/100}
xcfp p vss cap_cmim w={side*1u} l={side*1u} ; base capacitance
xcfn n vss cap_cmim w={side*1u} l={side*1u} ; base capacitance

* bit 0
xc0p p bp0 cap_cmim w=4u l={3.74u*scale} ; 22.4 fF LSB at scale 1
xc0n n bn0 cap_cmim w=4u l={3.74u*scale} ; 22.4 fF LSB at scale 1
xs0p bp0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; keeps Ron*C near 30 ps
xs0n bn0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; keeps Ron*C near 30 ps

* bit 1
xc1p p bp1 cap_cmim w=4u l={7.47u*scale} ; two LSB
xc1n n bn1 cap_cmim w=4u l={7.47u*scale} ; two LSB
xs1p bp1 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch width follows the bit
xs1n bn1 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch width follows the bit

* bit 2
xc2p p bp2 cap_cmim w=4u l={14.94u*scale} ; four LSB
xc2n n bn2 cap_cmim w=4u l={14.94u*scale} ; four LSB
xs2p bp2 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; switch width follows the bit
xs2n bn2 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; switch width follows the bit

* bit 3
xc3p p bp3 cap_cmim w=4u l={29.88u*scale} ; eight LSB
xc3n n bn3 cap_cmim w=4u l={29.88u*scale} ; eight LSB
xs3p bp3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; switch width follows the bit
xs3n bn3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; switch width follows the bit

* bit 4
xc4p p bp4 cap_cmim w=8u l={29.88u*scale} ; sixteen LSB, two plates wide
xc4n n bn4 cap_cmim w=8u l={29.88u*scale} ; sixteen LSB, two plates wide
xs4p bp4 t4 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ; switch width follows the bit
xs4n bn4 t4 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ; switch width follows the bit
.ends
