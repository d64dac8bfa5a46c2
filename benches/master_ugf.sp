master unity-gain frequency at its own trim code
.option method=gear reltol=1e-4

* trim code, searched in the control block
.param code=15

* rail, well at 0.2 V forward bias, bias line of the buffer load
vrail nrail 0 dc {vref}
rrail nrail vreg 1
crail vreg 0 100p
vwell vwell 0 dc {vref-0.2}
inbias vreg nbias dc 5u
xnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u

* input bias from a self-biased copy of the master's signal inverter
xtn1 cmref cmref tn1 0 sg13_lv_nmos w=0.19u l=0.18u
xtn2 tn1 cmref tn2 0 sg13_lv_nmos w=0.19u l=0.18u
xtn3 tn2 cmref tn3 0 sg13_lv_nmos w=0.19u l=0.18u
xtn4 tn3 cmref 0 0 sg13_lv_nmos w=0.19u l=0.18u
xtp1 cmref cmref tp1 vwell sg13_lv_pmos w=0.68u l=0.36u
xtp2 tp1 cmref tp2 vwell sg13_lv_pmos w=0.68u l=0.36u
xtp3 tp2 cmref tp3 vwell sg13_lv_pmos w=0.68u l=0.36u
xtp4 tp3 cmref vreg vwell sg13_lv_pmos w=0.68u l=0.36u
xbiasp cmref mip 0 rhigh w=0.5u l=340u
xbiasn cmref min 0 rhigh w=0.5u l=340u
xcmdecap cmref 0 cap_cmim w=26u l=26u

* differential reference through 1 kOhm and the coupling capacitors
vfp nfp 0 dc 0.625 ac 0.5
vfn nfn 0 dc 0.625 ac 0.5 180
rfp nfp frefp 1k
rfn nfn frefn 1k
xcoupp frefp mip cap_cmim w=26u l=26u
xcoupn frefn min cap_cmim w=26u l=26u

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

xdut mip min mastp mastn t4 t3 t2 t1 t0 vreg vwell 0 master_int

* output amplitude buffer as in the loop, written out in kit devices
xin1 bufn mastp src1 0 sg13_lv_nmos w=10u l=0.3u ng=2
xin2 bufp mastn src2 0 sg13_lv_nmos w=10u l=0.3u ng=2
xdegen src1 src2 0 rppd w=2u l=154u
xtail1 src1 nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2
xtail2 src2 nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload1 vreg bufn 0 rppd w=2u l=415u
xload2 vreg bufp 0 rppd w=2u l=415u

.control
set num_threads=1
save mip min mastp mastn

* search the code at 27 C
set best = -1
let besterr = 1e9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  option temp=27
  ac dec 200 1meg 30meg
  let g = mag(v(mastp)-v(mastn))/mag(v(mip)-v(min))
  let f = real(frequency)
  let fu = 0
  let k = 0
  while k < length(g) - 1
    if g[k] >= 1
      if g[k+1] < 1
        let fu = f[k] + (f[k+1] - f[k]) * (g[k] - 1) / (g[k] - g[k+1])
      end
    end
    let k = k + 1
  end
  let err = abs(fu / 5e6 - 1)
  if err < besterr
    let besterr = err
    set best = $c
  end
  destroy
end

* measure at the corner temperature with that code
alterparam code = $best
reset
ac dec 200 1meg 30meg
let g = mag(v(mastp)-v(mastn))/mag(v(mip)-v(min))
let f = real(frequency)
let fu = 0
let k = 0
while k < length(g) - 1
  if g[k] >= 1
    if g[k+1] < 1
      let fu = f[k] + (f[k+1] - f[k]) * (g[k] - 1) / (g[k] - g[k+1])
    end
  end
  let k = k + 1
end

* no crossing leaves fu at 0, which prints a 100 % error
let ugf_err_pct = 100 * abs(fu / 5e6 - 1)
let ugf_mhz = fu / 1e6
let code = $best
echo "ugf_err_pct = $&ugf_err_pct"
echo "ugf_mhz = $&ugf_mhz"
echo "code = $&code"
.endc
.end
