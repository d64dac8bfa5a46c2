biquad 1 quality factor bench

* rail, tuned well at the trim point, logic high for the trim pins
vreg vreg 0 {vref}
vwell vwell 0 {vref-0.2}
vhigh high 0 {vref}

* trim code, set by the search below
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* CSA-like drive, 1 kohm at half rail
vinp ainp 0 dc {vref/2} ac 0.5
rinp ainp inp 1k
vinn ainn 0 dc {vref/2} ac -0.5
rinn ainn inn 1k

xdut inp inn outp outn t4 t3 t2 t1 t0 vreg vwell 0 biquad1

* biquad 2 input unit as the load, its outputs on a node 3 sized capacitance
xload outp outn loadp loadn vreg vwell 0 gm_unit
cloadp loadp 0 500f
cloadn loadn 0 500f

.control
set num_threads=1
save inp inn outp outn high

* Find f0 as the -90 degree point of the low-pass response, and Q from the phase
* slope there, Q = -(1/2) dphase/dln(f).
option temp=27
set best = -1
let besterr = 1e9
let code = 0
op
let logic_high = v(high)
set vhigh = "$&logic_high"
destroy
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8)-2*floor(code/16)
  let b2 = floor(code/4)-2*floor(code/8)
  let b1 = floor(code/2)-2*floor(code/4)
  let b0 = code-2*floor(code/2)
  alter vt4 dc = b4*$vhigh
  alter vt3 dc = b3*$vhigh
  alter vt2 dc = b2*$vhigh
  alter vt1 dc = b1*$vhigh
  alter vt0 dc = b0*$vhigh
  ac dec 100 5meg 500meg
  let rel = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
  let rel = rel-rel[0]
  let k = mean(rel gt -pi/2)*length(rel)
  if (k > 0) & (k < length(rel))
    let fr = real(frequency)
    let f0 = fr[k-1]*(fr[k]/fr[k-1])^((-pi/2-rel[k-1])/(rel[k]-rel[k-1]))
    let err = abs(f0-57.21e6)
    if err < besterr
      let besterr = err
      set best = "$&code"
    end
  end
  destroy
  let code = code+1
end

* corner temperature at the found code
reset
if $best >= 0
  let code = $best
  let b4 = floor(code/16)
  let b3 = floor(code/8)-2*floor(code/16)
  let b2 = floor(code/4)-2*floor(code/8)
  let b1 = floor(code/2)-2*floor(code/4)
  let b0 = code-2*floor(code/2)
  alter vt4 dc = b4*$vhigh
  alter vt3 dc = b3*$vhigh
  alter vt2 dc = b2*$vhigh
  alter vt1 dc = b1*$vhigh
  alter vt0 dc = b0*$vhigh
  ac dec 400 5meg 500meg
  let rel = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
  let rel = rel-rel[0]
  let k = mean(rel gt -pi/2)*length(rel)
  if (k > 0) & (k < length(rel))
    let fr = real(frequency)
    let f0 = fr[k-1]*(fr[k]/fr[k-1])^((-pi/2-rel[k-1])/(rel[k]-rel[k-1]))/1e6
    let q = -0.5*(rel[k]-rel[k-1])/ln(fr[k]/fr[k-1])
    echo "code = $best"
    echo "f0_mhz = $&f0"
    echo "q = $&q"
  end
end
.endc
.end
