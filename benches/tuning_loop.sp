tuning loop lock
.include circuits/tuning.sp
.option method=gear reltol=1e-4

* reference level and trim code
* The control block searches the code, so the value here only starts the deck.
.param vcm=0.625
.param code=0

* rail and bias lines
vrail nrail 0 dc {vref}
rrail nrail vreg 1
crail vreg 0 100p
inbias vreg nbias dc 5u
xnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
ipbias pbias 0 dc 5u
xpbias pbias pbias vreg vreg sg13_lv_pmos w=4u l=1u

* reference, 150 mV peak differential through 1 kOhm
vfp nfp 0 dc {vcm} ac 0.5 sin({vcm} 0.075 5meg 0)
vfn nfn 0 dc {vcm} ac 0.5 180 sin({vcm} -0.075 5meg 0)
rfp nfp frefp 1k
rfn nfn frefn 1k

* enable at 1 us
ven nen 0 pwl(0 0 1u 0 1.001u {vref})
ren nen en 1k

* static trim pins
vt4 nt4 0 dc {vref*floor(code/16)}
vt3 nt3 0 dc {vref*(floor(code/8)-2*floor(code/16))}
vt2 nt2 0 dc {vref*(floor(code/4)-2*floor(code/8))}
vt1 nt1 0 dc {vref*(floor(code/2)-2*floor(code/4))}
vt0 nt0 0 dc {vref*(code-2*floor(code/2))}
rt4 nt4 t4 1k
rt3 nt3 t3 1k
rt2 nt2 t2 1k
rt1 nt1 t1 1k
rt0 nt0 t0 1k

* shaper well load
* The shaper's pull-up PMOS put 95 fF of junction and gate capacitance on the well
* (AC current into the well of the whole shaper at tt), its n-well about 75 fF more.
xwwire vwell 0 cparasitic c=50f
xwdevices vwell 0 cparasitic c=170f

* vctrl forcing
* The switch opens with the enable edge, so a forced start is released at enable.
* rforce is set between runs, 1 Ohm forces vctrl and 1 TOhm leaves the preset.
vforce nforce 0 dc 0.5
rforce nforce nheld 1e12
shold nheld vctrl nhold 0 holdswitch
vhold nhold 0 pwl(0 1 1u 1 1.001u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

xtuning frefp frefn en vctrl vwell t4 t3 t2 t1 t0 pbias nbias vreg 0 tuning

.control
set num_threads=1
save vreg vwell vctrl xtuning.mip xtuning.min xtuning.mastp xtuning.mastn

* hold every result in the constant plot
* Each analysis plot is destroyed after use, and meas is not used, because every
* meas result is printed as a figure.
let fref = 5e6
let forced = vector(16)*0.05 + 0.2
let npoints = length(forced)
let fbs = vector(npoints)
let ugfs = vector(npoints)
let starts = vector(3)
let fbend = vector(3)
let locktime = vector(3)
let masterdc = 0
let ripple = 0
let value = 0
let i = 0
let j = 0

* search the trim code at 27 C with en low
let code = 0
let best = -1
let besterr = 1e30
while code < 32
  alterparam code = $&code
  reset
  option temp=27
  op
  ac dec 100 1meg 30meg
  let gainlog = ln(mag((v(xtuning.mastp)-v(xtuning.mastn))/(v(xtuning.mip)-v(xtuning.min))))
  let flog = ln(real(frequency))
  let k = mean(gainlog gt 0)*length(gainlog)
  if k > 0
    if k < length(gainlog)
      let ugf = exp(flog[k-1] - gainlog[k-1]*(flog[k] - flog[k-1])/(gainlog[k] - gainlog[k-1]))
      if abs(ugf - fref) < besterr
        let besterr[0] = abs(ugf - fref)
        let best[0] = code
      end
    end
  end
  destroy all
  let code = code + 1
end
if best < 0
  echo "tuning_loop: trim search found no unity-gain point"
  quit 1
end
alterparam code = $&best
reset

* sweep forced vctrl for master ugf against forward bias
alter rforce = 1
while i < npoints
  let value = forced[i]
  alter vforce dc = $&value
  op
  let fbs[i] = v(vreg) - v(vwell)
  ac dec 100 1meg 30meg
  let gainlog = ln(mag((v(xtuning.mastp)-v(xtuning.mastn))/(v(xtuning.mip)-v(xtuning.min))))
  let flog = ln(real(frequency))
  let k = mean(gainlog gt 0)*length(gainlog)
  if k < 1
    echo "tuning_loop: master gain below one over the whole sweep"
    quit 1
  end
  if k > length(gainlog) - 1
    echo "tuning_loop: master gain above one over the whole sweep"
    quit 1
  end
  let ugfs[i] = exp(flog[k-1] - gainlog[k-1]*(flog[k] - flog[k-1])/(gainlog[k] - gainlog[k-1]))
  destroy all
  let i = i + 1
end

* find the 5 MHz point and a 1 % band around it
let fb5 = -1
let slope = 0
let i = 0
while i < npoints - 1
  if ugfs[i] > fref
    if ugfs[i+1] <= fref
      let slope = (ugfs[i] - ugfs[i+1])/(fbs[i] - fbs[i+1])
      let fb5 = fbs[i+1] + (fref - ugfs[i+1])/slope
    end
  end
  let i = i + 1
end
if fb5 < 0
  echo "tuning_loop: no 5 MHz point in the forced sweep"
  quit 1
end
let halfband = 0.01*fref/slope
let bandlow = fb5 - halfband
let bandhigh = fb5 + halfband

* find the ends of the well range in vctrl
let starts[1] = -1
let starts[2] = forced[npoints-1]
let i = 0
while i < npoints - 1
  if fbs[i] >= 0.4
    if fbs[i+1] < 0.4
      let starts[1] = forced[i] + (0.4 - fbs[i])*(forced[i+1] - forced[i])/(fbs[i+1] - fbs[i])
    end
  end
  if fbs[i] >= 0.005
    if fbs[i+1] < 0.005
      let starts[2] = forced[i+1]
    end
  end
  let i = i + 1
end
if starts[1] < 0
  echo "tuning_loop: forced sweep misses 0.4 V forward bias"
  quit 1
end

* lock from the preset and from each end of the range
while j < 3
  if j = 0
    alter rforce = 1e12
  else
    let value = starts[j]
    alter rforce = 1
    alter vforce dc = $&value
  end
  tran 2n 25u 0 2n
  let fb = v(vreg) - v(vwell)
  let masterdiff = v(xtuning.mastp) - v(xtuning.mastn)
  linearize fb masterdiff
  let outside = (time gt 1.001u)*((fb lt bandlow) + (fb gt bandhigh))
  let locktime[j] = vecmax(time*outside) - 1u
  let fbend[j] = mean(fb[12000,12499])
  if j = 0
    let masterdc[0] = mean(masterdiff[12000,12499])
    let ripple[0] = vecmax(fb[11000,12500]) - vecmin(fb[11000,12500])
  end
  destroy all
  let j = j + 1
end

* convert the locked bias to master ugf
let ugflock = -1
let i = 0
while i < npoints - 1
  if fbend[0] <= fbs[i]
    if fbend[0] > fbs[i+1]
      let ugflock = ugfs[i+1] + (fbend[0] - fbs[i+1])*(ugfs[i] - ugfs[i+1])/(fbs[i] - fbs[i+1])
    end
  end
  let i = i + 1
end

* report in mV, us and MHz
let locktime = (locktime + abs(locktime))/2
let fb5mv = 1e3*fb5
let bandmv = 1e3*halfband
let wellfb = 1e3*fbend[0]
let lockus = 1e6*locktime[0]
let masterdcmv = 1e3*masterdc
let ripplemv = 1e3*ripple
let fblowmv = 1e3*fbend[1]
let fbhighmv = 1e3*fbend[2]
let locklowus = 1e6*locktime[1]
let lockhighus = 1e6*locktime[2]
let acquireus = 1e6*vecmax(locktime)
let ugfmhz = ugflock/1e6
let errpct = 100*(ugflock/fref - 1)
let spreadmv = 1e3*(vecmax(fbend) - vecmin(fbend))
echo "code = $&best"
echo "fb_5mhz_mv = $&fb5mv"
echo "band_half_mv = $&bandmv"
echo "well_fb_mv = $&wellfb"
echo "lock_us = $&lockus"
echo "master_dc_mv = $&masterdcmv"
echo "well_ripple_mv = $&ripplemv"
echo "master_ugf_mhz = $&ugfmhz"
echo "master_err_pct = $&errpct"
echo "fb_from_low_mv = $&fblowmv"
echo "fb_from_high_mv = $&fbhighmv"
echo "lock_from_low_us = $&locklowus"
echo "lock_from_high_us = $&lockhighus"
echo "acquire_us = $&acquireus"
echo "final_spread_mv = $&spreadmv"
.endc
.end
