* tuning loop
.subckt tuning frefp frefn en vctrl vwell t4 t3 t2 t1 t0 pbias nbias vreg vss

* master and amplitude buffers
xmaster frefp frefn mastp mastn t4 t3 t2 t1 t0 vreg vwell vss master_int
xbufin frefp frefn bufinp bufinn pbias nbias vreg vss sq_buffer
xbufout mastp mastn bufoutp bufoutn pbias nbias vreg vss sq_buffer

* squarers and ripple filters
xsqin bufinp bufinn sqin pbias nbias vreg vss squarer
xsqout bufoutp bufoutn sqout pbias nbias vreg vss squarer
xlfin sqin filin vss loop_filter
xlfout sqout filout vss loop_filter

* error integrator and well drive
xota filin filout vctrl pbias nbias vreg vss error_ota
xwell vctrl en vwell pbias nbias vreg vss well_bias
.ends tuning
