* well bias
.subckt well_bias vctrl en vwell limit pbias nbias vreg vss

* well follower
xfollow vss vctrl vwell vwell sg13_lv_pmos w=4u l=0.5u   $ 10 kOhm at 5 uA against the well load
xsource vwell pbias vreg vreg sg13_lv_pmos w=4u l=1u      $ one pbias unit, 5 uA
xdecap vwell vreg cap_cmim w=36u l=36u                    $ 2 pF ties the well to the rail at high frequency

* reference divider
xdivtop vreg hold vss rhigh w=0.5u l=5.9u                 $ hold tap sits 0.2 V below the rail once the replica loads it
xdivmid hold limitref vss rhigh w=0.5u l=6.9u             $ limit tap, 0.4 V below the rail
xdivbot limitref vss vss rhigh w=0.5u l=29.3u             $ 125 kOhm in all, 10 uA

* preset replica
xreplica preset preset hold hold sg13_lv_pmos w=0.8u l=0.5u  $ follower at one fifth the width and current
xrepsink preset nbias vss vss sg13_lv_nmos w=0.4u l=1u   $ 1 uA, a fifth of the follower current

* hold switch
xinvp enb en vreg vreg sg13_lv_pmos w=0.5u l=0.13u       $ minimum inverter for the enable
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u         $ minimum inverter for the enable
xswitch vctrl enb preset vss sg13_lv_nmos w=1u l=0.13u   $ 2 kOhm on, small beside the replica's 35 kOhm

* forward bias limit
* A comparator cuts the OTA's pull-down once the well sits more than 0.4 V below
* the rail. A follower clamp on vctrl ran in weak inversion and drew current well
* below 0.4 V, which the loop had to supply as an error.
xcmpa cmpd vwell cmptail vss sg13_lv_nmos w=2u l=1u       $ 2 um2 keeps offset near 3 mV
xcmpb cmpo limitref cmptail vss sg13_lv_nmos w=2u l=1u    $ same as xcmpa
xcmpla cmpd cmpd vreg vreg sg13_lv_pmos w=1u l=1u
xcmplb cmpo cmpd vreg vreg sg13_lv_pmos w=1u l=1u
xcmptail cmptail nbias vss vss sg13_lv_nmos w=0.4u l=1u  $ 1 uA
xlimbp limb cmpo vreg vreg sg13_lv_pmos w=1u l=0.13u      $ trip near 0.8 V, above the pair's tail
xlimbn limb cmpo vss vss sg13_lv_nmos w=0.15u l=1u
xlimp limit limb vreg vreg sg13_lv_pmos w=0.3u l=0.13u
xlimn limit limb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends well_bias
