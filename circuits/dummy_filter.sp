* dummy csa low-pass
* The corner is 158 kHz at tt so that it stays below 0.3 MHz with the low rhigh
* sheet, the small MIM and the resistor's drop at 70 C. Only gate current flows,
* so the DC level of the dummy passes unchanged.
.subckt dummy_filter in out vss
xr in out vss rhigh w=0.5u l=125u
xc out vss cap_cmim w=40.8u l=40.8u
.ends
