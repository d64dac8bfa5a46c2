* common-mode feedback inverters
* Three inverting stages close a negative common-mode loop around the node pair it
* senses. The differential currents of the sense pair cancel at the first inner
* node, so only the common mode is fed back. size scales the drive pair so that
* drive gm over node capacitance is the same at every node (size=1 for 0.5 pF).
* The sense and second stages use the unit's finger so that they track its trip
* point. The drive pair is that finger at three times its length, which cuts its
* thermal noise power to about a third and its flicker noise to a few percent.
.subckt cmfb sp sn p n vreg vwell vss size=1

* common-mode sense
xns1 sense sp vss vss sg13_lv_nmos w=0.19u l=0.18u
xps1 sense sp vreg vwell sg13_lv_pmos w=0.68u l=0.36u
xns2 sense sn vss vss sg13_lv_nmos w=0.19u l=0.18u
xps2 sense sn vreg vwell sg13_lv_pmos w=0.68u l=0.36u
xnl1 sense sense vss vss sg13_lv_nmos w=0.15u l=1u ; weak diode, sense gain near 6
xpl1 sense sense vreg vwell sg13_lv_pmos w=0.3u l=1u ; weak diode, sense gain near 6

* second stage
xni drive sense vss vss sg13_lv_nmos w=0.19u l=0.18u
xpi drive sense vreg vwell sg13_lv_pmos w=0.68u l=0.36u
xnl2 drive drive vss vss sg13_lv_nmos w=0.15u l=0.5u ; weak diode, stage gain near 2
xpl2 drive drive vreg vwell sg13_lv_pmos w=0.3u l=0.5u ; weak diode, stage gain near 2

* drive into the node pair
xnd1 p drive vss vss sg13_lv_nmos w={0.19u*size} l=0.54u
xpd1 p drive vreg vwell sg13_lv_pmos w={0.68u*size} l=1.08u
xnd2 n drive vss vss sg13_lv_nmos w={0.19u*size} l=0.54u
xpd2 n drive vreg vwell sg13_lv_pmos w={0.68u*size} l=1.08u
.ends
