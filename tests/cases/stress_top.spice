* stress test circuit

.subckt top vdd vss high
xstage vdd high vss stage
.ends top

.subckt stage low high vss
Mswitch high gate low low sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Mpull gate high vss vss sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Mlow gate low vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcap gate vss cap_cmim w=5u l=5u
.ends stage
