* nauta transconductor unit
* C_unit is 0.8 pF, from the noise budget.
* Signal inverters repeat one finger, NMOS 0.2/0.18 um with PMOS 0.4/0.18 um.
* L = 0.18 um sits between the 0.13 um and 0.25 um kit sweeps, where the unit's gm
* drift from 27 C to 10 C and 70 C stays within 2.7 % at tt, ss and ff, against a
* one-sided well range of 7.6 % at ff 70 C.
* The PMOS is twice the NMOS width, so the trip point sits near 0.62 V (vreg/2) and
* the PMOS carries about half of gm. The share hardly moves the well range.
* One finger gives about 105 uS at tt, 27 C, 0.2 V forward bias, so two fingers per
* signal inverter give gm = 2*pi*40 MHz*0.8 pF (201 uS).
.subckt gm_unit inp inn outp outn vreg vwell vss

* signal inverter from inp to outn
xna1 outn inp vss vss sg13_lv_nmos w=0.2u l=0.18u ; signal finger, L for flat gm over temperature
xpa1 outn inp vreg vwell sg13_lv_pmos w=0.4u l=0.18u ; signal finger, twice NMOS width for mid-rail trip point
xna2 outn inp vss vss sg13_lv_nmos w=0.2u l=0.18u ; signal finger, L for flat gm over temperature
xpa2 outn inp vreg vwell sg13_lv_pmos w=0.4u l=0.18u ; signal finger, twice NMOS width for mid-rail trip point

* signal inverter from inn to outp
xnb1 outp inn vss vss sg13_lv_nmos w=0.2u l=0.18u ; signal finger, L for flat gm over temperature
xpb1 outp inn vreg vwell sg13_lv_pmos w=0.4u l=0.18u ; signal finger, twice NMOS width for mid-rail trip point
xnb2 outp inn vss vss sg13_lv_nmos w=0.2u l=0.18u ; signal finger, L for flat gm over temperature
xpb2 outp inn vreg vwell sg13_lv_pmos w=0.4u l=0.18u ; signal finger, twice NMOS width for mid-rail trip point

* common-mode feedforward loads
* These and the gain enhancement pair use L = 0.5 um. Their gm difference sets the
* differential output conductance, and at 0.18 um its mismatch sigma was 8.8 uS,
* larger than the whole output conductance. At 0.5 um it is about 3 uS.
xnc1 outp outp vss vss sg13_lv_nmos w=0.36u l=0.5u ; about half of gm as common-mode load, long for matching
xpc1 outp outp vreg vwell sg13_lv_pmos w=0.72u l=0.5u ; about half of gm as common-mode load, long for matching
xnc2 outn outn vss vss sg13_lv_nmos w=0.36u l=0.5u ; about half of gm as common-mode load, long for matching
xpc2 outn outn vreg vwell sg13_lv_pmos w=0.72u l=0.5u ; about half of gm as common-mode load, long for matching

* gain enhancement pair
xnx1 outn outp vss vss sg13_lv_nmos w=0.37u l=0.5u ; 3 % above the load, cancels part of the output conductance with 3 sigma kept
xpx1 outn outp vreg vwell sg13_lv_pmos w=0.74u l=0.5u ; 3 % above the load, cancels part of the output conductance with 3 sigma kept
xnx2 outp outn vss vss sg13_lv_nmos w=0.37u l=0.5u ; 3 % above the load, cancels part of the output conductance with 3 sigma kept
xpx2 outp outn vreg vwell sg13_lv_pmos w=0.74u l=0.5u ; 3 % above the load, cancels part of the output conductance with 3 sigma kept
.ends
