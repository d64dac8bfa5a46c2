linphaseshaper start-up
.include circuits/biquad1.sp
.include circuits/biquad2.sp
.include circuits/shaper.sp
.include circuits/tuning.sp
.include circuits/linphaseshaper.sp
.option method=gear reltol=1e-4

* supply ramp, 10 us
vsup nsup 0 pwl(0 0 10u {vdd})
rsup nsup vdda 0.5
vrefsrc nref 0 pwl(0 0 10u {vref})
rref nref vref 1k
iib vdda ibias dc 10u
cib ibias 0 0.5p

* quiet detector, reference on, loop held
cdet det 0 200f
vfp nfp 0 sin(0.625 0.075 5meg 0)
vfn nfn 0 sin(0.625 -0.075 5meg 0)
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
cvctrl vctrl 0 1f

xdut vdda 0 vref ibias vreg det outp outn frefp frefn en t4 t3 t2 t1 t0 vctrl vwell linphaseshaper

.control
set num_threads=1
tran 5n 40u uic

* final values
meas tran vreg_end avg v(vreg) from=38u to=40u
meas tran csa_end avg v(xdut.csa_out) from=38u to=40u
meas tran dummy_end avg v(xdut.dummy_out) from=38u to=40u
meas tran outp_end avg v(outp) from=38u to=40u
meas tran outn_end avg v(outn) from=38u to=40u

* out of band flag, last exit after the ramp
let bad = (abs(v(vreg) - 1.25) gt 0.025) + (abs(v(xdut.csa_out) - csa_end) gt 0.02)
let bad = bad + (abs(v(xdut.dummy_out) - dummy_end) gt 0.02)
let bad = bad + (abs(v(outp) - outp_end) gt 0.02) + (abs(v(outn) - outn_end) gt 0.02)
let flag = bad gt 0
meas tran tlast when flag=0.5 cross=LAST
let settle = (tlast - 10u) * 1e6
if settle < 0
  let settle = 0
end
echo "vreg_v = $&vreg_end"

* a flag still raised at the end means no settling at all
let flag_end = flag[length(flag) - 1]
if flag_end < 0.5
  echo "settle_us = $&settle"
else
  echo "startup never settles"
end
.endc
.end
