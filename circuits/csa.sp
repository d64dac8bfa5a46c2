* charge-sensitive amplifier
* Cascoded inverter with the PMOS gate split off the input, so the output can rise
* to two saturation voltages below the rail. The stack current mirrors a replica
* whose NMOS sits at the trip point of a small self-biased inverter, so the input
* and output rest at that trip point (0.58 to 0.60 V at every corner) and the
* current follows the NMOS like any self-biased inverter.
.subckt csa in out vreg vss

* trip point reference
xnt vt vt vss vss sg13_lv_nmos w=0.3u l=2u
xpt vt vt vreg vreg sg13_lv_pmos w=1.6u l=2u ; width sets the rest level near 0.59 V

* replica of one sixteenth of the stack
* The resistor string below the PMOS diode sets both cascode gates. The input PMOS
* then sees I*R of drain voltage, which tracks its own current and not |Vtp|.
xpr pr pr vreg vreg sg13_lv_pmos w=5u l=0.2u
xrs1 pr vnc vss rhigh w=0.5u l=8u
xrs2 vnc vpc vss rhigh w=0.5u l=4.2u
xnr1 vpc vt nr vss sg13_lv_nmos w=0.35u l=0.5u ; two fingers in series give half of one input finger
xnr2 nr vt vss vss sg13_lv_nmos w=0.35u l=0.5u

* decouple cascode gates
xdpc vpc vreg cap_cmim w=18u l=18u
xdnc vnc vss cap_cmim w=18u l=18u

* amplifier stack
xp sp pg vreg vreg sg13_lv_pmos w=80u l=0.2u ng=16 ; moderate inversion, most of the 1.5 mS
xpc out vpc sp sp sg13_lv_pmos w=80u l=0.2u ng=16 ; own well keeps its Vsg equal to the replica's
xnc out vnc sn vss sg13_lv_nmos w=32u l=0.3u ng=16 ; wide for a low saturation voltage at the rest level
xn sn in vss vss sg13_lv_nmos w=2.8u l=0.5u ng=8 ; sixteen replica halves, about 70 uA at 0.585 V

* split gate
* The bias resistor's noise current reaches the input through xcc like a second
* reset, and the replica's flicker noise rides on pr, so the gate is fed through
* two thick-oxide PMOS near threshold (about 15 MOhm each, no gate tunnelling
* noise) with a MIM at their junction. The large coupling capacitor divides the
* gate's noise current down before it reaches the input.
xcc in pg cap_cmim w=28u l=28u ; twenty times the gate capacitance of xp
xrg pb vss pg vreg sg13_hv_pmos w=0.3u l=6u
xrf pr vss pb vreg sg13_hv_pmos w=0.3u l=6u
xcpb pb vreg cap_cmim w=14u l=14u ; filters pr above 40 kHz

* feedback capacitor
xcf in out cap_cmim w=5.3u l=5.3u ; 43 fF, the reset channel and parasitics add about 5 fF

* continuous reset
* The kit's thin-oxide PMOS model carries 1.85 times the thermal channel noise of
* the NMOS, which put the reset 30 % above sqrt(kT Cf), so the reset is an NMOS.
* Its gate follows about 0.65 of the output step through a MIM divider, which
* makes up for the half step at mid channel plus the body effect, so the decay
* time constant moves by less than 5 % from 1 to 12 fC. A long PMOS holds the
* divider at vreg for DC, which leaves the NMOS in moderate inversion at the
* 0.58 V rest level.
xres out rg in vss sg13_lv_nmos w=0.15u l=21u ; about 1 MOhm at rest
xca out rg cap_cmim w=9.5u l=9.5u
xcb rg vss cap_cmim w=6.5u l=6.5u
xrb rg vss vreg vreg sg13_lv_pmos w=0.15u l=30u ; about 3 MOhm, holds the divider at vreg for DC
.ends
