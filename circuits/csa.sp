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
* reset, so the gate is fed through a thick-oxide PMOS near threshold (about
* 15 MOhm, no gate tunnelling noise), and the large coupling capacitor divides
* that current down before it reaches the input. A longer bias PMOS leaves the
* gate nearly floating at slow_cold, where leakage then lowers the rest level.
xcc in pg cap_cmim w=28u l=28u ; twenty times the gate capacitance of xp
xrg pr vss pg vreg sg13_hv_pmos w=0.3u l=6u

* split gate start-up
* The input moves by tens of millivolts as the loop settles after power-up, and
* xcc carries that to the gate, which the bias PMOS alone takes about 20 us to
* recover. A switch therefore ties the gate to pr until sd has charged, a few
* microseconds after the rail has settled, and then sits 0.4 V beyond cut-off.
xsb pg sd pr vreg sg13_lv_pmos w=0.3u l=0.5u
xsd sd vt vreg vreg sg13_lv_pmos w=0.15u l=30u ; about 20 nA in moderate inversion
xcsd sd vss cap_cmim w=14u l=14u

* feedback capacitor
xcf in out cap_cmim w=5.6u l=5.6u ; 48 fF, sized for a 210 mV step at 12 fC

* continuous reset
* The gate follows half of the output step through a MIM divider and rests at vss
* through a long NMOS, which keeps the decay time constant within 5 % from 1 to
* 12 fC. A thick-oxide PMOS would be quieter, but with only the 0.6 V rest level
* as gate drive it sits at threshold, and its decay ran from 10 ns at fast_hot to
* 200 ns at slow_cold.
xres out rg in out sg13_lv_pmos w=0.15u l=4.5u ; about 1 MOhm at rest, bulk on the output keeps Vt fixed
xca out rg cap_cmim w=8u l=8u
xcb rg vss cap_cmim w=8u l=8u
xrb rg vt vss vss sg13_lv_nmos w=0.15u l=30u ; about 2 MOhm, holds the divider at vss for DC
.ends
