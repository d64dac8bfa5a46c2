* well bias
.subckt well_bias vctrl en vwell pbias nbias vreg vss

* well follower
xfollow vss vctrl vwell vwell sg13_lv_pmos w=4u l=0.5u   $ 10 kOhm at 5 uA against the well load
xsource vwell pbias vreg vreg sg13_lv_pmos w=4u l=1u      $ one pbias unit, 5 uA
xdecap vwell vreg cap_cmim w=36u l=36u                    $ 2 pF ties the well to the rail at high frequency

* reference divider
xdivtop vreg hold vss rhigh w=0.5u l=5.9u                 $ hold tap sits 0.2 V below the rail once the replica loads it
xdivmid hold clampref vss rhigh w=0.5u l=12.2u            $ clamp tap, 0.53 V below the rail
xdivbot clampref vss vss rhigh w=0.5u l=24u               $ 125 kOhm in all, 10 uA

* preset replica
xreplica preset preset hold hold sg13_lv_pmos w=0.8u l=0.5u  $ follower at one fifth the width and current
xrepsink preset nbias vss vss sg13_lv_nmos w=0.4u l=1u   $ 1 uA, a fifth of the follower current

* hold switch
xinvp enb en vreg vreg sg13_lv_pmos w=0.5u l=0.13u       $ minimum inverter for the enable
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u         $ minimum inverter for the enable
xswitch vctrl enb preset vss sg13_lv_nmos w=1u l=0.13u   $ 2 kOhm on, small beside the replica's 35 kOhm

* forward bias clamp
xclamp vreg clampref vctrl vss sg13_lv_nmos w=1u l=1u    $ sources the OTA's 0.5 uA once the bias nears 0.4 V
.ends well_bias
