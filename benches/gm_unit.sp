gm unit bench

* rail and tuned well
vreg vreg 0 {vref}
vwell vwell 0 {vref-0.2}

* replica unit sets the trip point
xtrip trip trip trip trip vreg vwell 0 gm_unit

* inputs at the trip point through 1 kohm
einp sinp 0 trip 0 1
vinp ainp sinp dc 0 ac 0.5
rinp ainp inp 1k
einn sinn 0 trip 0 1
vinn ainn sinn dc 0 ac -0.5
rinn ainn inn 1k

* outputs held at the trip point, current out of the unit read by the 0 V sources
eoutp soutp 0 trip 0 1
voutp outp soutp dc 0 ac 0
eoutn soutn 0 trip 0 1
voutn outn soutn dc 0 ac 0

xdut inp inn outp outn vreg vwell 0 gm_unit

* master integrator on the same inputs at code 15, outputs held
vt4 t4 0 0
vt3 t3 0 {vref}
vt2 t2 0 {vref}
vt1 t1 0 {vref}
vt0 t0 0 {vref}
emastp smastp 0 trip 0 1
vmastp mastp smastp dc 0 ac 0
emastn smastn 0 trip 0 1
vmastn mastn smastn dc 0 ac 0
xmaster inp inn mastp mastn t4 t3 t2 t1 t0 vreg vwell 0 master_int

* input transconductor driven single-ended like the CSA
vcsa acsa 0 pwl(0 0.625 10n 0.625 11n 0.745 20n 0.745 21n 0.865)
rcsa acsa sinp2 1k
vdum adum 0 0.625
rdum adum sinn2 1k
xin sinp2 sinn2 soutp2 soutn2 vreg vwell 0 gm_input
eoutp2 toutp2 0 trip 0 1
voutp2 soutp2 toutp2 dc 0
eoutn2 toutn2 0 trip 0 1
voutn2 soutn2 toutn2 dc 0

.control
set num_threads=1
save i(voutp) i(voutn) i(voutp2) i(voutn2) i(vmastp) i(vmastn)

* gm over well bias at the corner temperature
foreach fb 0 200 400
  let vw = 1.25-$fb/1000
  alter vwell dc = vw
  ac lin 1 100k 100k
  let gm = real(i(voutp)-i(voutn))*1e6
  set gmc{$fb} = $&gm
  let ratio = gm/(real(i(vmastp)-i(vmastn))*1e6)
  set ratioc{$fb} = $&ratio
  destroy
end

* differential output conductance at the trim point
alter vwell dc = 1.05
alter vinp ac = 0
alter vinn ac = 0
alter voutp ac = 0.5
alter voutn ac = -0.5
ac lin 1 100k 100k
let gout = -real(i(voutp)-i(voutn))*1e6
set goutv = $&gout
destroy

* mid-step bow of a 240 mV single-ended step, worst over well bias
set bowmax = 0
foreach fb 0 200 400
  let vw = 1.25-$fb/1000
  alter vwell dc = vw
  tran 0.1n 30n
  let idiff = i(voutp2)-i(voutn2)
  linearize idiff
  let i0 = idiff[90]
  let i1 = idiff[190]
  let i2 = idiff[290]
  let bow = abs((i1-(i0+i2)/2)/(i2-i0))*100
  if bow > $bowmax
    set bowmax = $&bow
  end
  destroy
end
alter vwell dc = 1.05

* gm over well bias at 27 C
alter vinp ac = 0.5
alter vinn ac = -0.5
alter voutp ac = 0
alter voutn ac = 0
option temp=27
foreach fb 0 200 400
  let vw = 1.25-$fb/1000
  alter vwell dc = vw
  ac lin 1 100k 100k
  let gm = real(i(voutp)-i(voutn))*1e6
  set gm27{$fb} = $&gm
  let ratio = gm/(real(i(vmastp)-i(vmastn))*1e6)
  set ratio27{$fb} = $&ratio
  destroy
end

echo "gout_us = $goutv"
echo "gm_0_us = $gmc0"
echo "gm_200_us = $gmc200"
echo "gm_400_us = $gmc400"
echo "gm27_0_us = $gm270"
echo "gm27_200_us = $gm27200"
echo "gm27_400_us = $gm27400"
echo "input_bow_pct = $bowmax"
echo "master_ratio = $ratioc200"
echo "master_ratio_0 = $ratioc0"
echo "master_ratio_400 = $ratioc400"
let drift = ($ratioc200 / $ratio27200 - 1) * 100
echo "master_ratio_drift_pct = $&drift"
.endc
.end
