* charge-sensitive amplifier
.subckt csa in out vreg vss

* trip point reference
xnt vt vt vss vss sg13_lv_nmos w=0.3u l=2u
xpt vt vt vreg vreg sg13_lv_pmos w=1.6u l=2u ; width sets the rest level near 0.59 V

* replica of one sixteenth of the stack
* The resistor string below the PMOS diode sets both cascode gates. The input PMOS
* then sees I*R of drain voltage, which tracks its own current and not |Vtp|.
xpr pr pr vreg vreg sg13_lv_pmos w=5u l=0.2u
xrs1 pr vnt vss rhigh w=0.5u l=8u
xrs2 vnt vpt vss rhigh w=0.5u l=4.2u
xnr1 vpt vt nr vss sg13_lv_nmos w=0.35u l=0.5u ; two fingers in series give half of one input finger
xnr2 nr vt vss vss sg13_lv_nmos w=0.35u l=0.5u

* filter cascode gates
* The short input PMOS passes cascode gate noise to the input at gds/gm, about
* 1/25, so the string's noise is moved below 1.2 MHz, where the noise gain is low.
xfn vnt vnc vss rhigh w=0.5u l=100u
xfp vpt vpc vss rhigh w=0.5u l=100u
xdpc vpc vreg cap_cmim w=18u l=18u
xdnc vnc vss cap_cmim w=18u l=18u

* amplifier stack
xp sp pg vreg vreg sg13_lv_pmos w=80u l=0.2u ng=16 ; moderate inversion, most of the 1.7 mS
xpc out vpc sp sp sg13_lv_pmos w=80u l=0.2u ng=16 ; own well keeps its Vsg equal to the replica's
xnc out vnc sn vss sg13_lv_nmos w=32u l=0.3u ng=16 ; wide for a low saturation voltage at the rest level
xn sn in vss vss sg13_lv_nmos w=2.8u l=0.5u ng=8 ; sixteen replica halves, about 70 uA at 0.59 V

* split gate
* The PMOS gate is AC-coupled, so the output can rise to two saturation
* voltages below the rail. The bias resistor's noise current reaches the input
* through xcc like a second reset, so the gate is fed through a thick-oxide PMOS
* near threshold (about 15 MOhm at tt, no gate tunnelling noise). Its resistance
* times the input PMOS's gate current (9 pA at slow_cold, 130 pA at fast_hot)
* must stay near 2 mV. Twice the length gave 5.4 mV at slow_cold, which put the
* rest level at 0.576 V.
xcc in pg cap_cmim w=28u l=28u ; twenty times the gate capacitance of xp
xrg pr vss pg vreg sg13_hv_pmos w=0.3u l=6u

* split gate start-up
* The input moves by tens of millivolts as the loop settles after power-up, and
* xcc carries that to the gate, which the bias PMOS alone takes about 20 us to
* recover at tt. A switch therefore ties the gate to pr until sd has
* charged, a few microseconds after the rail has settled, and then sits 0.4 V
* beyond cut-off.
xsb pg sd pr vreg sg13_lv_pmos w=0.3u l=0.5u
xsd sd vt vreg vreg sg13_lv_pmos w=0.15u l=30u ; about 20 nA in moderate inversion
xcsd sd vss cap_cmim w=14u l=14u

* feedback capacitor
xcf in out cap_cmim w=5.6u l=5.6u ; 48 fF, sized for a 210 mV step at 12 fC

* continuous reset
* The thin-oxide PMOS model carries 1.85 times the thermal noise of a resistor,
* and the reset's noise charge grows with the square root of that factor
* whatever the resistance, so most of the reset is rhigh. The PMOS gate follows
* the midpoint of its own channel (about one eighth of the output step) through
* a MIM divider and rests at vss through a long NMOS. A thick-oxide PMOS has no
* excess noise, but at a 0.59 V gate drive its resistance spreads 27 times from
* slow_cold to fast_hot.
xrr out rm vss rhigh w=0.5u l=255u ; 0.75 MOhm at tt
xres rm rg in rm sg13_lv_pmos w=0.15u l=1.1u ; 0.25 MOhm at rest at tt, bulk on its upper end keeps Vt fixed
xca out rg cap_cmim w=5u l=5u
xcb rg vss cap_cmim w=13.5u l=13.5u
xrb rg vt vss vss sg13_lv_nmos w=0.15u l=30u ; about 2 MOhm, holds the divider at vss for DC
.ends
