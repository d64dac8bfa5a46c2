* tuning loop
.subckt tuning frefp frefn en vctrl vwell t4 t3 t2 t1 t0 pbias nbias vreg vss

* reference coupling
xcoupp frefp mip cap_cmim w=26u l=26u                   $ 1 pF, about 20 times the master and buffer gate load
xcoupn frefn min cap_cmim w=26u l=26u                   $ same as xcoupp

* master input bias
* A self-biased unit sits at the unit's trip point on the tuned well, which the CMFB
* also holds on every shaper node, so the master's gm is taken where the shaper works.
xtrip cmref cmref cmref cmref vreg vwell vss gm_unit
xbiasp cmref mip vss rhigh w=0.5u l=340u                $ 1 MOhm puts the coupling corner near 0.15 MHz
xbiasn cmref min vss rhigh w=0.5u l=340u                $ same as xbiasp
xcmdecap cmref vss cap_cmim w=26u l=26u                 $ 1 pF keeps the replica quiet

* master
xmaster mip min mastp mastn t4 t3 t2 t1 t0 vreg vwell vss master_int

* buffer input coupling
* The master's output rests 37 to 57 mV below its input, and the buffers' tails
* then sat at different drain voltages, which locked the master 2 % low at
* slow_cold. Both buffers therefore take their inputs through matched MIM biased
* from the trip-point reference.
xcbip mip bip cap_cmim w=26u l=26u                      $ 1 pF, about forty times the buffer's gate
xcbin min bin cap_cmim w=26u l=26u                      $ same as xcbip
xcbop mastp bop cap_cmim w=26u l=26u                    $ same as xcbip
xcbon mastn bon cap_cmim w=26u l=26u                    $ same as xcbip
xrbip cmref bip vss rhigh w=0.5u l=340u                 $ 1 MOhm, same corner as the reference coupling
xrbin cmref bin vss rhigh w=0.5u l=340u                 $ same as xrbip
xrbop cmref bop vss rhigh w=0.5u l=340u                 $ same as xrbip
xrbon cmref bon vss rhigh w=0.5u l=340u                 $ same as xrbip

* amplitude buffers
xbufin bip bin bufinp bufinn pbias nbias vreg vss sq_buffer
xbufout bop bon bufoutp bufoutn pbias nbias vreg vss sq_buffer

* squarers and ripple filters
xsqin bufinp bufinn sqin pbias nbias vreg vss squarer
xsqout bufoutp bufoutn sqout pbias nbias vreg vss squarer
xlfin sqin filin vss loop_filter
xlfout sqout filout vss loop_filter

* error integrator and well drive
xota filin filout vctrl en limit pbias nbias vreg vss error_ota
xwell vctrl en vwell limit pbias nbias vreg vss well_bias

* estimated wire loads
xwmip mip vss cparasitic c=5f
xwmin min vss cparasitic c=5f
.ends tuning
