* loop filter
.subckt loop_filter in out vss
xres in out vss rhigh w=0.5u l=68u                     $ 200 kOhm
xcap out vss cap_cmim w=26u l=26u                      $ 1 pF puts the pole near 0.8 MHz
.ends loop_filter
