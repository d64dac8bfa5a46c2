csa loop bench

* The loop is broken inside the amplifier output, so the CSA is netlisted again
* here with its stack drains on their own node. Keep it in step with
* circuits/csa.sp.
.subckt csa_probe in out amp vreg vss
xnt vt vt vss vss sg13_lv_nmos w=0.3u l=2u
xpt vt vt vreg vreg sg13_lv_pmos w=1.6u l=2u
xpr pr pr vreg vreg sg13_lv_pmos w=5u l=0.2u
xrs1 pr vnt vss rhigh w=0.5u l=8u
xrs2 vnt vpt vss rhigh w=0.5u l=4.2u
xnr1 vpt vt nr vss sg13_lv_nmos w=0.35u l=0.5u
xnr2 nr vt vss vss sg13_lv_nmos w=0.35u l=0.5u
xfn vnt vnc vss rhigh w=0.5u l=100u
xfp vpt vpc vss rhigh w=0.5u l=100u
xdpc vpc vreg cap_cmim w=18u l=18u
xdnc vnc vss cap_cmim w=18u l=18u
xp sp pg vreg vreg sg13_lv_pmos w=80u l=0.2u ng=16
xpc amp vpc sp sp sg13_lv_pmos w=80u l=0.2u ng=16
xnc amp vnc sn vss sg13_lv_nmos w=32u l=0.3u ng=16
xn sn in vss vss sg13_lv_nmos w=2.8u l=0.5u ng=8
xcc in pg cap_cmim w=28u l=28u
xrg pr vss pg vreg sg13_hv_pmos w=0.3u l=6u
xsb pg sd pr vreg sg13_lv_pmos w=0.3u l=0.5u
xsd sd vt vreg vreg sg13_lv_pmos w=0.15u l=30u
xcsd sd vss cap_cmim w=14u l=14u
xcf in out cap_cmim w=5.6u l=5.6u
xrr out rm vss rhigh w=0.5u l=255u
xres rm rg in rm sg13_lv_pmos w=0.15u l=1.1u
xca out rg cap_cmim w=5u l=5u
xcb rg vss cap_cmim w=13.5u l=13.5u
xrb rg vt vss vss sg13_lv_nmos w=0.15u l=30u
.ends

* rails, trim point well and shaper output level
vcsa vcsa 0 {vref}
vprobe vprobe 0 {vref}
vrest vrest 0 {vref}
vwell vwell 0 {vref-0.2}
vcm cm 0 0.62

* detector, 12 fC at 200 ns and 1 fC at 1.2 us, 2 ns each
cdet det 0 200f
xw_det det 0 cparasitic c=20f
idet12 det 0 pulse(0 6u 200n 0.2n 0.2n 1.8n 1)
idet1 det 0 pulse(0 0.5u 1200n 0.2n 0.2n 1.8n 1)

* main csa loaded by one side of gm_input, the dummy on the other side
xcsa det out vcsa 0 csa
xw_out out 0 cparasitic c=10f
xdummy dummy_in dummy_out vrest 0 csa
xw_dummy_in dummy_in 0 cparasitic c=5f
xw_dummy dummy_out 0 cparasitic c=10f
xload out dummy_out cm cm vrest vwell 0 gm_input

* probe copy with the same detector and load
cdet2 det2 0 200f
xw_det2 det2 0 cparasitic c=20f
xprobe det2 out2 amp2 vprobe 0 csa_probe
xw_out2 out2 0 cparasitic c=10f
xload2 out2 dummy_out cm cm vrest vwell 0 gm_input
vx out2 amp2 dc 0 ac 0
ix 0 out2 dc 0 ac 0

.option method=gear
.control
set num_threads=1

* inject voltage, then current, at the amplifier output
alter vx ac = 1
ac dec 40 10k 20g
let vsense = v(out2)
alter vx ac = 0
alter ix ac = 1
ac dec 40 10k 20g
let iprobe = i(vx)
alter ix ac = 0

* Middlebrook's (Tv*Ti-1)/(Tv+Ti+2), with Tv = 1/vsense-1 and Ti = iprobe/(1-iprobe)
let t = (iprobe-ac1.vsense)/(1+ac1.vsense-iprobe)
let tm = db(t)
let tp = 180/pi*cph(t)
let above = mean(tm gt 0)*length(tm)
if (tm[0] > 0) & (above < length(tm))
  if tm[above-1] > 0
    if tm[above] <= 0
      let x = tm[above-1]/(tm[above-1]-tm[above])
      let pm = 180+tp[above-1]+x*(tp[above]-tp[above-1])
      echo "pm_deg = $&pm"
    end
  end
end

* run both pulses
save v(out) i(vcsa)
+ @n.xcsa.xp.nsg13_lv_pmos[vds] @n.xcsa.xp.nsg13_lv_pmos[vdss]
+ @n.xcsa.xpc.nsg13_lv_pmos[vds] @n.xcsa.xpc.nsg13_lv_pmos[vdss]
+ @n.xcsa.xnc.nsg13_lv_nmos[vds] @n.xcsa.xnc.nsg13_lv_nmos[vdss]
+ @n.xcsa.xn.nsg13_lv_nmos[vds] @n.xcsa.xn.nsg13_lv_nmos[vdss]
tran 0.1n 2000n
linearize v(out) i(vcsa)
+ @n.xcsa.xp.nsg13_lv_pmos[vds] @n.xcsa.xp.nsg13_lv_pmos[vdss]
+ @n.xcsa.xpc.nsg13_lv_pmos[vds] @n.xcsa.xpc.nsg13_lv_pmos[vdss]
+ @n.xcsa.xnc.nsg13_lv_nmos[vds] @n.xcsa.xnc.nsg13_lv_nmos[vdss]
+ @n.xcsa.xn.nsg13_lv_nmos[vds] @n.xcsa.xn.nsg13_lv_nmos[vdss]

* rest level and current before the first pulse
let quiet = (time gt 150n) & (time lt 195n)
let rest = mean(v(out)*quiet)*length(quiet)/(mean(quiet)*length(quiet))
let idd = -mean(i(vcsa)*quiet)*length(quiet)/(mean(quiet)*length(quiet))
let quiet1 = (time gt 1150n) & (time lt 1195n)
let rest1 = mean(v(out)*quiet1)*length(quiet1)/(mean(quiet1)*length(quiet1))

* peaks
let win12 = (time gt 200n) & (time lt 500n)
let win1 = (time gt 1200n) & (time lt 1500n)
let peak12 = vecmax(v(out)*win12)
let peak1 = vecmax(v(out)*win1)
let step12 = peak12-rest
let step1 = peak1-rest1
let atpeak = win12 & (v(out) gt peak12-0.5m)
let tpeak12 = vecmax(time*atpeak)
let tpeak1 = vecmax(time*(win1 & (v(out) gt peak1-0.05m)))

* fit the decay from 80 % to 30 % of each step, after its peak
let y12 = v(out)-rest
let after12 = (time gt tpeak12) & (time lt 500n) & (y12 lt 0.8*step12) & (y12 gt 0.3*step12)
let ly12 = ln(y12*after12+(1-after12))
let n12 = mean(after12)*length(after12)
let st12 = mean(time*after12)*length(after12)
let sy12 = mean(ly12*after12)*length(after12)
let stt12 = mean(time*time*after12)*length(after12)
let sty12 = mean(time*ly12*after12)*length(after12)
let tau12 = -(n12*stt12-st12*st12)/(n12*sty12-st12*sy12)
let y1 = v(out)-rest1
let after1 = (time gt tpeak1) & (time lt 1500n) & (y1 lt 0.8*step1) & (y1 gt 0.3*step1)
let ly1 = ln(y1*after1+(1-after1))
let n1 = mean(after1)*length(after1)
let st1 = mean(time*after1)*length(after1)
let sy1 = mean(ly1*after1)*length(after1)
let stt1 = mean(time*time*after1)*length(after1)
let sty1 = mean(time*ly1*after1)*length(after1)
let tau1 = -(n1*stt1-st1*st1)/(n1*sty1-st1*sy1)

* least saturation margin of the stack at the 12 fC peak
let mp = @n.xcsa.xp.nsg13_lv_pmos[vds]-@n.xcsa.xp.nsg13_lv_pmos[vdss]
let mpc = @n.xcsa.xpc.nsg13_lv_pmos[vds]-@n.xcsa.xpc.nsg13_lv_pmos[vdss]
let mnc = @n.xcsa.xnc.nsg13_lv_nmos[vds]-@n.xcsa.xnc.nsg13_lv_nmos[vdss]
let mn = @n.xcsa.xn.nsg13_lv_nmos[vds]-@n.xcsa.xn.nsg13_lv_nmos[vdss]
let hp = vecmin(mp*atpeak+(1-atpeak))
let hpc = vecmin(mpc*atpeak+(1-atpeak))
let hnc = vecmin(mnc*atpeak+(1-atpeak))
let hn = vecmin(mn*atpeak+(1-atpeak))
let headroom = vecmin(vecmin(hp,hpc),vecmin(hnc,hn))

* report only when both fits found points
if (n12 > 10) & (n1 > 10)
  let out_dc_v = rest
  let idd_ua = idd*1e6
  let peak_12fc_mv = step12*1e3
  let peak_1fc_mv = step1*1e3
  let tau_12fc_ns = tau12*1e9
  let tau_1fc_ns = tau1*1e9
  let tau_change_pct = (tau12/tau1-1)*100
  let headroom_mv = headroom*1e3
  echo "out_dc_v = $&out_dc_v"
  echo "idd_ua = $&idd_ua"
  echo "peak_12fc_mv = $&peak_12fc_mv"
  echo "peak_1fc_mv = $&peak_1fc_mv"
  echo "tau_12fc_ns = $&tau_12fc_ns"
  echo "tau_1fc_ns = $&tau_1fc_ns"
  echo "tau_change_pct = $&tau_change_pct"
  echo "headroom_mv = $&headroom_mv"
end
.endc
.end
