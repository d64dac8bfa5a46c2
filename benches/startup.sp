linphaseshaper start-up
.include $ROOT/circuits/biquad2.sp
.include $ROOT/circuits/shaper.sp
.include $ROOT/circuits/tuning.sp
.include $ROOT/circuits/linphaseshaper.sp
.option method=gear reltol=1e-4

* supply ramp, 10 us
vsup nsup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup nsup vdda 0.5
vrefsrc nref 0 dc {vref} pwl(0 0 10u {vref})
rref nref vref 1k
iib vdda ibias dc 10u
cib ibias 0 0.5p

* quiet detector, reference on, loop held
cdet det 0 200f
vfp nfp 0 dc 0.625 sin(0.625 0.075 5meg 0)
vfn nfn 0 dc 0.625 sin(0.625 -0.075 5meg 0)
rfp nfp frefp 1k
rfn nfn frefn 1k
ven nen 0 dc 0
ren nen en 1k

* mid trim code 01111
vt4 t4 0 dc 0
vt3 nt3 0 dc 1.25
rt3 nt3 t3 1k
vt2 nt2 0 dc 1.25
rt2 nt2 t2 1k
vt1 nt1 0 dc 1.25
rt1 nt1 t1 1k
vt0 nt0 0 dc 1.25
rt0 nt0 t0 1k

cloadp outp 0 50f
cloadn outn 0 50f

xdut vdda 0 vref ibias vreg det outp outn frefp frefn en t4 t3 t2 t1 t0 vctrl vwell linphaseshaper

.control
set num_threads=1

* solve the working point at full supply
op
let ref_vreg = v(vreg)
let ref_csa = v(xdut.csa_out)
let ref_dummy = v(xdut.dummy_lp)
let ref_outp = v(outp)
let ref_outn = v(outn)
let ref_cm1 = (v(xdut.xshaper.xbq1.n1p) + v(xdut.xshaper.xbq1.n1n))/2
let ref_cm2 = (v(xdut.xshaper.midp) + v(xdut.xshaper.midn))/2
let ref_cm3 = (v(xdut.xshaper.xbq2.n3p) + v(xdut.xshaper.xbq2.n3n))/2
let ref_cm4 = (v(outp) + v(outn))/2

* ramp the supply from zero
tran 5n 40u uic
let cm1 = (v(xdut.xshaper.xbq1.n1p) + v(xdut.xshaper.xbq1.n1n))/2
let cm2 = (v(xdut.xshaper.midp) + v(xdut.xshaper.midn))/2
let cm3 = (v(xdut.xshaper.xbq2.n3p) + v(xdut.xshaper.xbq2.n3n))/2
let cm4 = (v(outp) + v(outn))/2

* flag any node away from its working point
let bad = abs(v(vreg) - 1.25) gt 0.025
let bad = bad + (abs(v(xdut.csa_out) - op1.ref_csa) gt 0.02)
let bad = bad + (abs(v(xdut.dummy_lp) - op1.ref_dummy) gt 0.02)
let bad = bad + (abs(v(outp) - op1.ref_outp) gt 0.02) + (abs(v(outn) - op1.ref_outn) gt 0.02)
let bad = bad + (abs(cm1 - op1.ref_cm1) gt 0.02) + (abs(cm2 - op1.ref_cm2) gt 0.02)
let bad = bad + (abs(cm3 - op1.ref_cm3) gt 0.02) + (abs(cm4 - op1.ref_cm4) gt 0.02)
let flag = bad gt 0

* take the last exit after the ramp
let tv = time
let late = (tv gt 10u) * flag
let settle = 30
let k = length(tv) - 1
let last = -1
while k > 0
  if late[k] > 0.5
    let last = k
    break
  end
  let k = k - 1
end
if last >= 0
  let settle = (tv[last] - 10u) * 1e6
end
if flag[length(flag) - 1] > 0.5
  let settle = 30
end
if flag[length(flag) - 1] < 0.5
  if last < 0
    let settle = 0
  end
end

* report the end state
let vreg_end = v(vreg)[length(tv) - 1]
let ref_rail = op1.ref_vreg
echo "vreg_v = $&vreg_end"
echo "vreg_op_v = $&ref_rail"
echo "settle_us = $&settle"
.endc
.end
