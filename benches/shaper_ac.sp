shaper ac bench

.include circuits/biquad1.sp
.include circuits/biquad2.sp
.include circuits/shaper.sp

* rail, trim point well and trim code 13
vreg vreg 0 1.25
vwell vwell 0 1.05
vt4 t4 0 0
vt3 t3 0 1.25
vt2 t2 0 1.25
vt1 t1 0 0
vt0 t0 0 1.25

* CSA-like drive, 1 kohm at half rail
vinp ainp 0 dc 0.625 ac 0.5
rinp ainp inp 1k
vinn ainn 0 dc 0.625 ac -0.5
rinn ainn inn 1k

xshaper inp inn outp outn t4 t3 t2 t1 t0 vreg vwell 0 shaper
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save inp inn outp outn

* find the code nearest 40 MHz at 27 C
option temp=27
set best = -1
let besterr = 1e9
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8)-2*floor(code/16)
  let b2 = floor(code/4)-2*floor(code/8)
  let b1 = floor(code/2)-2*floor(code/4)
  let b0 = code-2*floor(code/2)
  alter vt4 dc = b4*1.25
  alter vt3 dc = b3*1.25
  alter vt2 dc = b2*1.25
  alter vt1 dc = b1*1.25
  alter vt0 dc = b0*1.25
  ac dec 50 1meg 300meg
  let h = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let hn = h-h[0]
  let k = mean(hn gt -3)*length(hn)
  let fc = 0
  if (k > 0) & (k < length(hn))
    let fr = real(frequency)
    let fc = fr[k-1]*(fr[k]/fr[k-1])^((-3-hn[k-1])/(hn[k]-hn[k-1]))
  end
  if fc > 0
    let err = abs(fc-40e6)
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
  alter vt4 dc = b4*1.25
  alter vt3 dc = b3*1.25
  alter vt2 dc = b2*1.25
  alter vt1 dc = b1*1.25
  alter vt0 dc = b0*1.25
  ac dec 50 1meg 300meg
  let h = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let hn = h-h[0]
  let k = mean(hn gt -3)*length(hn)
  set f3ok = 0
  if (k > 0) & (k < length(hn))
    let fr = real(frequency)
    if (hn[k-1] > -3) & (hn[k] <= -3)
      let f3m = fr[k-1]*(fr[k]/fr[k-1])^((-3-hn[k-1])/(hn[k]-hn[k-1]))/1e6
      set f3s = "$&f3m"
      set f3ok = 1
    end
  end
  ac lin 401 100k 40.1meg
  let ph = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
  let gd = -deriv(ph)/(2*pi)
  let dev = 100*vecmax(abs(gd/gd[0]-1))
  echo "code = $best"
  echo "gd_dev_pct = $&dev"
  if $f3ok = 1
    echo "f3db_mhz = $f3s"
  end
end
.endc
.end
