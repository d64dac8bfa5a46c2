* fourth-order bessel shaper
.subckt shaper inp inn outp outn t4 t3 t2 t1 t0 vreg vwell vss
xbq1 inp inn midp midn t4 t3 t2 t1 t0 vreg vwell vss biquad1
xbq2 midp midn outp outn t4 t3 t2 t1 t0 vreg vwell vss biquad2
.ends
