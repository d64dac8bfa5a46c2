* error OTA
.subckt error_ota inp inn out pbias nbias vreg vss

* input pair
xin1 left inp tail vss sg13_lv_nmos w=4u l=2u          $ 8 um2 keeps offset near 1.5 mV, about 0.3 % of lock
xin2 right inn tail vss sg13_lv_nmos w=4u l=2u         $ same as xin1
xtail tail nbias vss vss sg13_lv_nmos w=0.4u l=1u      $ 1 uA tail, weak inversion pair

* load mirrors
xloadl left left vreg vreg sg13_lv_pmos w=2u l=2u      $ diode, long for mirror matching
xloadr right right vreg vreg sg13_lv_pmos w=2u l=2u    $ same as xloadl
xoutp out left vreg vreg sg13_lv_pmos w=1u l=2u       $ half ratio sets Gm near 7 uS and 0.5 uA slew
xmirp mirror right vreg vreg sg13_lv_pmos w=1u l=2u     $ same as xoutp
xmirn mirror mirror vss vss sg13_lv_nmos w=1u l=2u     $ diode of the output sink
xoutn out mirror vss vss sg13_lv_nmos w=1u l=2u        $ same as xmirn

* loop capacitor
xloop out vss cap_cmim w=58u l=58u                     $ 5 pF sets the loop time constant near 3 us
.ends error_ota
