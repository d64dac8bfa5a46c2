* input transconductor
* The CSA drives this stage single-ended, so its even-order term does not cancel
* between the two sides. L = 0.75 um keeps the devices near square law, where an
* N/P ratio cancels that term at every corner, and keeps their flicker noise low.
* At 0.18 um the best ratio still left a 2 % mid-step bow at ss or ff.
* PMOS at 2.63 times the NMOS width holds the mid-step bow of a 240 mV step from
* 0.625 V within 1.3 % at tt, ss and ff over 0 to 0.4 V of well bias.
.subckt gm_input inp inn outp outn vreg vwell vss

* signal inverter from inp to outn
xna1 outn inp vss vss sg13_lv_nmos w=0.52u l=0.75u ; two fingers give the unit's gm and unity DC gain
xpa1 outn inp vreg vwell sg13_lv_pmos w=1.37u l=0.75u ; 2.63 times NMOS cancels the second-order term
xna2 outn inp vss vss sg13_lv_nmos w=0.52u l=0.75u ; two fingers give the unit's gm and unity DC gain
xpa2 outn inp vreg vwell sg13_lv_pmos w=1.37u l=0.75u ; 2.63 times NMOS cancels the second-order term

* signal inverter from inn to outp
xnb1 outp inn vss vss sg13_lv_nmos w=0.52u l=0.75u ; two fingers give the unit's gm and unity DC gain
xpb1 outp inn vreg vwell sg13_lv_pmos w=1.37u l=0.75u ; 2.63 times NMOS cancels the second-order term
xnb2 outp inn vss vss sg13_lv_nmos w=0.52u l=0.75u ; two fingers give the unit's gm and unity DC gain
xpb2 outp inn vreg vwell sg13_lv_pmos w=1.37u l=0.75u ; 2.63 times NMOS cancels the second-order term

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
