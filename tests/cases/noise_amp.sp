noise of a resistor-loaded amplifier
* Writes noise_amp.raw, the noise1 plot that tests/test_table.py reads.
* Run from this folder with the kit's osdi models loaded: ngspice -b noise_amp.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

.subckt amp in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.5u
xr vdd out vss rppd w=1u l=10u
.ends

vdd vdd 0 1.25
vin a 0 dc 0.5 ac 1
rin a in 1k
xa in out vdd 0 amp

.control
set num_threads=1
noise v(out) vin dec 5 1k 1g 1
setplot noise1
set filetype=binary
write noise_amp.raw
.endc
.end
