cmfb loop bench

* The shaper is netlisted here from its leaf cells, a copy of biquad1 and biquad2,
* because the loop must be broken at each common-mode sense input. Keep it in step
* with circuits/biquad1.sp and circuits/biquad2.sp.

* rail, trim point well and trim code 15
vreg vreg 0 {vref}
vwell vwell 0 {vref-0.2}
vt4 t4 0 0
vt3 t3 0 1.25
vt2 t2 0 1.25
vt1 t1 0 1.25
vt0 t0 0 1.25

* CSA-like drive, 1 kohm at half rail
vinp ainp 0 0.625
rinp ainp inp 1k
vinn ainn 0 0.625
rinn ainn inn 1k

* first biquad
xin inp inn n1p n1n vreg vwell 0 gm_input
xint2 n1p n1n n2p n2n vreg vwell 0 gm_unit
xfb1 n2n n2p n1p n1n vreg vwell 0 gm_unit
xdamp1 n2n n2p n2p n2n vreg vwell 0 gm_unit
xdamp2 n2n n2p n2p n2n vreg vwell 0 gm_unit
xcm1 s1p s1n n1p n1n vreg vwell 0 cmfb size=1.26
xcm2 s2p s2n n2p n2n vreg vwell 0 cmfb size=1.42
xdg1p vreg n1p_dg vreg vwell sg13_lv_pmos w=44.88u l=0.36u ng=66
xdg1n vreg n1n_dg vreg vwell sg13_lv_pmos w=44.88u l=0.36u ng=66
xrdg1p n1p n1p_dg 0 rppd w=0.5u l=6.46u
xrdg1n n1n n1n_dg 0 rppd w=0.5u l=6.46u
xbank1 n1p n1n t4 t3 t2 t1 t0 vreg 0 cap_bank scale=0.964 base=8.8
xbank2 n2p n2n t4 t3 t2 t1 t0 vreg 0 cap_bank scale=1.108 base=6.4
xsq1p n1p 0 cap_cmim w=3.0u l=3.0u
xsq1n n1n 0 cap_cmim w=3.0u l=3.0u

* drawn wiring of biquad 1, from its extracted netlist
xw1p n1p 0 cparasitic c=140f
xw1n n1n 0 cparasitic c=140f
xw2p n2p 0 cparasitic c=195f
xw2n n2n 0 cparasitic c=195f

* second biquad
xint1 n2p n2n n3p n3n vreg vwell 0 gm_unit
xint4 n3p n3n outp outn vreg vwell 0 gm_unit
xfb3 outn outp n3p n3n vreg vwell 0 gm_unit
xdamp3 outn outp outp outn vreg vwell 0 gm_unit
xcm3 s3p s3n n3p n3n vreg vwell 0 cmfb size=0.98
xcm4 s4p s4n outp outn vreg vwell 0 cmfb size=1.45
xdg3p vreg n3p_dg vreg vwell sg13_lv_pmos w=28.56u l=0.36u ng=42
xdg3n vreg n3n_dg vreg vwell sg13_lv_pmos w=28.56u l=0.36u ng=42
xdg4p vreg outp_dg vreg vwell sg13_lv_pmos w=25.84u l=0.36u ng=38
xdg4n vreg outn_dg vreg vwell sg13_lv_pmos w=25.84u l=0.36u ng=38
xrdg3p n3p n3p_dg 0 rppd w=0.5u l=6.68u
xrdg3n n3n n3n_dg 0 rppd w=0.5u l=6.68u
xrdg4p outp outp_dg 0 rppd w=0.5u l=5.63u
xrdg4n outn outn_dg 0 rppd w=0.5u l=5.63u
xbank3 n3p n3n t4 t3 t2 t1 t0 vreg 0 cap_bank scale=0.587 base=4.9
xbank4 outp outn t4 t3 t2 t1 t0 vreg 0 cap_bank scale=0.781 base=11.6
xsq3p n3p 0 cap_cmim w=2.83u l=2.83u
xsq3n n3n 0 cap_cmim w=2.83u l=2.83u
xsq4p outp 0 cap_cmim w=2.83u l=2.83u
xsq4n outn 0 cap_cmim w=2.83u l=2.83u
xw3p n3p 0 cparasitic c=5f
xw3n n3n 0 cparasitic c=5f
xw4p outp 0 cparasitic c=5f
xw4n outn 0 cparasitic c=5f

* output loads
cloadp outp 0 50f
cloadn outn 0 50f

* Tian probes, 0 V in series with each sense input and a current injector
vx1p s1p n1p dc 0 ac 0
vx1n s1n n1n dc 0 ac 0
ix1p 0 s1p dc 0 ac 0
ix1n 0 s1n dc 0 ac 0
vx2p s2p n2p dc 0 ac 0
vx2n s2n n2n dc 0 ac 0
ix2p 0 s2p dc 0 ac 0
ix2n 0 s2n dc 0 ac 0
vx3p s3p n3p dc 0 ac 0
vx3n s3n n3n dc 0 ac 0
ix3p 0 s3p dc 0 ac 0
ix3n 0 s3n dc 0 ac 0
vx4p s4p outp dc 0 ac 0
vx4n s4n outn dc 0 ac 0
ix4p 0 s4p dc 0 ac 0
ix4n 0 s4n dc 0 ac 0

.control
set num_threads=1
set worst = 1000
set allok = 1
foreach k 1 2 3 4

* inject voltage in common mode
  alter vx{$k}p ac = 1
  alter vx{$k}n ac = 1
  ac dec 40 1meg 10g
  let vsense = (v(s{$k}p)+v(s{$k}n))/2
  alter vx{$k}p ac = 0
  alter vx{$k}n ac = 0

* inject current in common mode
  alter ix{$k}p ac = 1
  alter ix{$k}n ac = 1
  ac dec 40 1meg 10g
  let iprobe = (i(vx{$k}p)+i(vx{$k}n))/2
  alter ix{$k}p ac = 0
  alter ix{$k}n ac = 0

* return ratio and its crossover
* Middlebrook's (Tv*Ti-1)/(Tv+Ti+2), with Tv = 1/vsense-1 and Ti = iprobe/(1-iprobe),
* stays exact when the node pair couples back into the sense inputs.
  let t = (iprobe-ac1.vsense)/(1+ac1.vsense-iprobe)
  let tm = db(t)
  let tp = 180/pi*cph(t)
  let above = mean(tm gt 0)*length(tm)
  set ok = 0
  if (tm[0] > 0) & (above < length(tm))
    if tm[above-1] > 0
      if tm[above] <= 0
        let x = tm[above-1]/(tm[above-1]-tm[above])
        let pm = 180+tp[above-1]+x*(tp[above]-tp[above-1])
        set pmv = "$&pm"
        echo "pm_node{$k}_deg = $pmv"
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
.endc
.end
