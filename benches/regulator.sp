regulator loop bench
.option method=gear

* supply, reference and bias current
vsup nsup 0 dc {vdd}
rsup nsup vdda 0.5
vrefsrc nref 0 dc {vref}
rref nref vref 1k
iib vdda ibias dc 10u
cib ibias 0 0.5p

* regulator and bias
vmeas vdda vdda_reg dc 0
xregulator vdda_reg vpass vreg vref nbias_hv pbias_hv 0 regulator
xbias vdda vreg ibias nbias pbias nbias_hv pbias_hv 0 bias

* Tian probe between the pass drain and the rail
vx vreg vpass dc 0 ac 0
ix 0 vreg dc 0 ac 0

* rail load and estimated block capacitance
* An ideal current sink is the worst load for the loop, since the inverters'
* own conductance would only damp the output pole.
iload vreg 0 dc 1.1m
xwrail vreg 0 cparasitic c=10p
iz 0 vreg dc 0 ac 0

* bias consumers, drains near the buffer pair sources
vunitn nunitn 0 dc 0.3
xunitn nunitn nbias 0 0 sg13_lv_nmos w=2u l=1u
vsinkn nsinkn 0 dc 0.3
xsqtail1 nsinkn nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2
xsqtail2 nsinkn nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2
xsqtail3 nsinkn nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2
xsqtail4 nsinkn nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2
xotatail nsinkn nbias 0 0 sg13_lv_nmos w=0.4u l=1u
xreplica nsinkn nbias 0 0 sg13_lv_nmos w=0.4u l=1u
vunitp nunitp 0 dc 0.6
xunitp nunitp pbias vreg vreg sg13_lv_pmos w=4u l=1u

.control
set num_threads=1
set worst = 1000
set allok = 1
foreach load 100 500 1100 1500
  alter iload dc = {$load}u

* inject voltage
  alter vx ac = 1
  ac dec 40 10 10g
  let tv = -v(vpass)/v(vreg)
  alter vx ac = 0

* inject current
  alter ix ac = 1
  ac dec 40 10 10g
  let ti = i(vx)/(1-i(vx))
  alter ix ac = 0

* return ratio and its crossover
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tm = db(t)
  let tp = 180/pi*cph(t)
  let above = mean(tm gt 0)*length(tm)
  set ok = 0
  if (tm[0] > 0) & (above < length(tm))
    if tm[above-1] > 0
      if tm[above] <= 0
        let x = tm[above-1]/(tm[above-1]-tm[above])
        let pm = 180+tp[above-1]+x*(tp[above]-tp[above-1])
        if pm > 180
          let pm = pm - 360
        end
        if pm < -180
          let pm = pm + 360
        end
        set pmv = "$&pm"
        echo "pm_{$load}ua_deg = $pmv"
        set ok = 1
        if $pmv < $worst
          set worst = "$pmv"
        end
      end
    end
  end
  if $ok = 0
    set allok = 0
  end
  destroy all
end
if $allok = 1
  echo "pm_deg = $worst"
end

* operating point at the typical load
alter iload dc = 1.1m
op
let vreg_v = v(vreg)
let iq_ua = (i(vmeas) + i(vx))*1e6
let nbias_ua = -i(vunitn)*1e6
let pbias_ua = i(vunitp)*1e6
echo "vreg_v = $&vreg_v"
echo "iq_ua = $&iq_ua"
echo "nbias_ua = $&nbias_ua"
echo "pbias_ua = $&pbias_ua"

* rail impedance, 10 MHz and worst over the CSA band
alter iz ac = 1
ac lin 1 10meg 10meg
let zout_ohm = abs(v(vreg))
echo "zout_ohm = $&zout_ohm"
ac dec 20 400k 40meg
let zband = vecmax(abs(v(vreg)))
echo "zout_max_ohm = $&zband"
.endc
.end
