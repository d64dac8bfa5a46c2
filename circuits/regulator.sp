* regulator
.subckt regulator vdda vpass vreg vref nbias_hv pbias_hv vss

* first stage
xtail tail nbias_hv vss vss sg13_hv_nmos w=2u l=4u               $ one nbias_hv unit, 2.5 uA
xinfb mirror vreg tail vss sg13_hv_nmos w=2u l=4u               $ long pair keeps gm near 9 uS, which sets the rail noise above 0.4 MHz
xinref gate vref tail vss sg13_hv_nmos w=2u l=4u                $ same as xinfb
xmirror mirror mirror vdda vdda sg13_hv_pmos w=1u l=4u          $ strong inversion for low noise current
xload gate mirror vdda vdda sg13_hv_pmos w=1u l=4u              $ same as xmirror

* overshoot clamp
* A first stage this quiet slews the gate at only 0.13 V/us, slower than a
* 10 us supply ramp, so the rail would follow vdda past 1.25 V. The clamp pair
* trips about 40 mV above vref and pulls the gate up with at most 16 uA.
* Below the trip point the clamp is off and takes no part in the loop.
xclamptail ctail nbias_hv vss vss sg13_hv_nmos w=4u l=4u ng=2    $ two units, 5 uA
xclampfb detect vreg ctail vss sg13_hv_nmos w=8u l=2u           $ weak inversion for a sharp trip
xclampref vdda vref ctail vss sg13_hv_nmos w=8u l=2u            $ same as xclampfb
xclampsrc detect pbias_hv vdda vdda sg13_hv_pmos w=2.4u l=4u    $ 3 uA, 0.6 of the tail sets the trip point
xclampdiode detect detect vdda vdda sg13_hv_pmos w=1u l=1u      $ takes the excess above 3 uA
xclamppull gate detect vdda vdda sg13_hv_pmos w=8u l=1u ng=2    $ eight times the excess, at most 16 uA

* pass device
* The pass device is the Miller second stage. A separate gain stage ahead of its
* gate would add a third pole that the 0.1 mA load cannot tolerate. The drain is
* a pin of its own so that a bench can break every loop at one point. The top
* cell ties vpass to vreg.
xpass vpass gate vdda vdda sg13_hv_pmos w=400u l=0.5u ng=40     $ 7 mS at 1.1 mA keeps the rail near 140 Ohm up to 40 MHz

* Miller capacitor
* Cc is large because the first stage's noise current reaches the rail as
* i/(2 pi f Cc) above the 75 kHz loop bandwidth.
xcomp1 gate vreg cap_cmim w=58u l=58u                           $ 20 pF in four plates
xcomp2 gate vreg cap_cmim w=58u l=58u
xcomp3 gate vreg cap_cmim w=58u l=58u
xcomp4 gate vreg cap_cmim w=58u l=58u

* rail capacitor
xrail1 vreg vss cap_cmim w=58u l=58u                            $ 10 pF MIM
xrail2 vreg vss cap_cmim w=58u l=58u
xrailmos vss vreg vss vss sg13_lv_nmos w=240u l=5u ng=24        $ 15 pF of gate, short fingers for low series resistance

* estimated wire loads
xwgate gate vss cparasitic c=50f                                $ gate line along the pass array
xwdetect detect vss cparasitic c=5f
.ends regulator
