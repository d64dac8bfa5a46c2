squarer pair mismatch
.option method=gear reltol=1e-4

* rail and bias lines
vrail nrail 0 dc 1.25
rrail nrail vreg 1
crail vreg 0 100p
inbias vreg nbias dc 5u
xnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
ipbias pbias 0 dc 5u
xpbias pbias pbias vreg vreg sg13_lv_pmos w=4u l=1u

* equal 5 MHz drive, 150 mV peak differential, 1 kOhm source each
vina nap 0 dc 0.625 sin(0.625 0.075 5meg 0)
vinan nan 0 dc 0.625 sin(0.625 -0.075 5meg 0)
rina nap ina_p 1k
rinan nan ina_n 1k
vinb nbp 0 dc 0.625 sin(0.625 0.075 5meg 0)
vinbn nbn 0 dc 0.625 sin(0.625 -0.075 5meg 0)
rinb nbp inb_p 1k
rinbn nbn inb_n 1k

* reference side and master side chains
xbufa ina_p ina_n bufa_p bufa_n pbias nbias vreg 0 sq_buffer
xsqa bufa_p bufa_n sqa pbias nbias vreg 0 squarer
xlfa sqa fila 0 loop_filter
cla fila 0 50f
xbufb inb_p inb_n bufb_p bufb_n pbias nbias vreg 0 sq_buffer
xsqb bufb_p bufb_n sqb pbias nbias vreg 0 squarer
xlfb sqb filb 0 loop_filter
clb filb 0 50f

.control
set num_threads=1
save fila filb

* equal amplitudes
tran 2n 6u
let fildiff = v(fila) - v(filb)
meas tran diff_equal avg fildiff from=4u to=6u
if length(diff_equal) > 0
  set diff0 = "$&diff_equal"
else
  quit 1
end

* master side 1 % larger
alter @vinb[sin] = [ 0.625 0.07575 5meg 0 ]
alter @vinbn[sin] = [ 0.625 -0.07575 5meg 0 ]
tran 2n 6u
let fildiff = v(fila) - v(filb)
meas tran diff_step avg fildiff from=4u to=6u
if length(diff_step) > 0
  let slope = diff_step - $diff0
  if abs(slope) > 1e-5
    let implied = abs($diff0 / slope)
    let sens_mv = abs(slope) * 1000
    echo "implied_err_pct = $&implied"
    echo "sens_mv_pct = $&sens_mv"
  end
end
.endc
.end
