* error OTA
.subckt error_ota inp inn out en limit pbias nbias vreg vss

* input pair
* The pair has eight times and every mirror device four times the area of the first
* cut, at the same W/L. The offset sigma fell from 2.9 to 1.2 mV (tt, 30 samples, OTA
* alone), about 0.2 % of lock with the squarers' 5.6 mV for 1 % of amplitude.
xin1 left inp tail vss sg13_lv_nmos w=16u l=4u        $ 64 um2, 0.65 mV of the OTA's 1.2 mV offset sigma
xin2 right inn tail vss sg13_lv_nmos w=16u l=4u       $ same as xin1
xtail tail nbias tailoff vss sg13_lv_nmos w=0.4u l=1u  $ 1 uA tail, weak inversion pair

* enable switch
* The tail is cut while en is low. The OTA's 0.5 uA otherwise moved the preset by
* about 12 mV of forward bias through the preset's 50 kOhm before enable.
xtailswitch tailoff en vss vss sg13_lv_nmos w=1u l=0.13u

* cascoded load mirrors
* Every mirror is a low-voltage cascode with its diode taken at the cascode drain, so
* each output device sees its diode's drain voltage. The plain mirrors gave a DC gain
* of about 40, which left several mV of offset that followed vctrl across the corners.
xloadl lsrc left vreg vreg sg13_lv_pmos w=4u l=4u      $ four times the area at the same W/L, for mirror matching
xcasl left pcas lsrc vreg sg13_lv_pmos w=4u l=1u
xloadr rsrc right vreg vreg sg13_lv_pmos w=4u l=4u     $ same as xloadl
xcasr right pcas rsrc vreg sg13_lv_pmos w=4u l=1u
xoutp posrc left vreg vreg sg13_lv_pmos w=2u l=4u      $ half ratio sets Gm near 7 uS and 0.5 uA slew, four times the area for matching
xcasop out pcas posrc vreg sg13_lv_pmos w=2u l=1u
xmirp pmsrc right vreg vreg sg13_lv_pmos w=2u l=4u     $ same as xoutp
xcasmp mirror pcas pmsrc vreg sg13_lv_pmos w=2u l=1u
xmirn nmsrc mirror vss vss sg13_lv_nmos w=0.6u l=16u  $ narrow and long, its Vgs leaves room for the cascode at ff, four times the area for matching
xcasmn mirror ncas nmsrc vss sg13_lv_nmos w=4u l=1u  $ wide, low Vgs
xoutn nosrc mirror vss vss sg13_lv_nmos w=0.6u l=16u    $ same as xmirn
xcason nolimit ncas nosrc vss sg13_lv_nmos w=4u l=1u $ same as xcasmn

* pull-down limit
xlimit out limit nolimit vss sg13_lv_nmos w=1u l=0.13u   $ opens at 0.4 V forward bias, in series with the cascode

* cascode gate bias
xpcasdiode pcas pcas vreg vreg sg13_lv_pmos w=1u l=2u   $ puts pcas near 0.69 V
xpcassink pcas nbias vss vss sg13_lv_nmos w=0.4u l=1u     $ 1 uA
xncasdiode ncas ncas vss vss sg13_lv_nmos w=0.4u l=6u     $ long diode puts ncas near 0.44 V
xncassource ncas pbias vreg vreg sg13_lv_pmos w=0.4u l=1u $ 0.5 uA

* loop capacitor
xloop out vss cap_cmim w=48u l=48u                     $ 3.4 pF, since 1.5 pF left the loop ringing with the squarers at 5.6 mV for 1 %
.ends error_ota
