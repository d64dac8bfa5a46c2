* bias distribution
.subckt bias vdda vreg ibias nbias pbias nbias_hv pbias_hv vss

* reference diode
xref ibias ibias vss vss sg13_hv_nmos w=8u l=4u ng=4          $ four nbias_hv units at 10 uA

* pin filter
xfilter ibias nbias_hv vss rhigh w=1u l=70u                   $ 100 kOhm
xfiltcap nbias_hv vss cap_cmim w=26u l=26u                    $ 1 pF

* pbias_hv line
xsinkn pbias_hv nbias_hv vss vss sg13_hv_nmos w=4u l=4u ng=2  $ two units, 5 uA
xpdiode pbias_hv pbias_hv vdda vdda sg13_hv_pmos w=4u l=4u ng=2

* nbias line
xsourcen nbias pbias_hv vdda vdda sg13_hv_pmos w=4u l=4u ng=2 $ 5 uA into the diode
xndiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u            $ one nbias unit

* pbias line
xsinkp pbias nbias_hv vss vss sg13_hv_nmos w=4u l=4u ng=2     $ two units, 5 uA
xpdiodelv pbias pbias vreg vreg sg13_lv_pmos w=4u l=1u        $ one pbias unit

* estimated wire loads
xwpin ibias vss cparasitic c=10f
.ends bias
