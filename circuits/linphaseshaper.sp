* linphaseshaper top
.subckt linphaseshaper vdda vss vref ibias vreg det outp outn frefp frefn en t4 t3 t2 t1 t0 vctrl vwell

* rail and bias
xregulator vdda vreg vreg vref nbias_hv pbias_hv vss regulator
xbias vdda vreg ibias nbias pbias nbias_hv pbias_hv vss bias

* main and dummy CSA
xcsa det csa_out vreg vss csa
xdummy dummy_in dummy_out vreg vss csa
xdummylp dummy_out dummy_lp vss dummy_filter

* shaper and tuning loop
xshaper csa_out dummy_lp outp outn t4 t3 t2 t1 t0 vreg vwell vss shaper
xtuning frefp frefn en vctrl vwell t4 t3 t2 t1 t0 pbias nbias vreg vss tuning

* estimated wire loads
xw_det det vss cparasitic c=20f       $ pad to CSA gate
xw_csa csa_out vss cparasitic c=10f   $ CSA to biquad 1
xw_dummy dummy_out vss cparasitic c=5f
xw_dummy_lp dummy_lp vss cparasitic c=10f
xw_dummy_in dummy_in vss cparasitic c=5f
xw_well vwell vss cparasitic c=50f    $ well net across shaper and master
xw_nbias nbias vss cparasitic c=20f
xw_pbias pbias vss cparasitic c=20f
xw_nbias_hv nbias_hv vss cparasitic c=20f
xw_pbias_hv pbias_hv vss cparasitic c=10f
.ends linphaseshaper
