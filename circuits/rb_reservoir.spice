* ronboost output reservoir

.subckt rb_reservoir vout vss
* 25 units of 29.6 um, 33.0 pF at typical
Xunit01 vout vss cap_cmim w=29.6u l=29.6u
Xunit02 vout vss cap_cmim w=29.6u l=29.6u
Xunit03 vout vss cap_cmim w=29.6u l=29.6u
Xunit04 vout vss cap_cmim w=29.6u l=29.6u
Xunit05 vout vss cap_cmim w=29.6u l=29.6u
Xunit06 vout vss cap_cmim w=29.6u l=29.6u
Xunit07 vout vss cap_cmim w=29.6u l=29.6u
Xunit08 vout vss cap_cmim w=29.6u l=29.6u
Xunit09 vout vss cap_cmim w=29.6u l=29.6u
Xunit10 vout vss cap_cmim w=29.6u l=29.6u
Xunit11 vout vss cap_cmim w=29.6u l=29.6u
Xunit12 vout vss cap_cmim w=29.6u l=29.6u
Xunit13 vout vss cap_cmim w=29.6u l=29.6u
Xunit14 vout vss cap_cmim w=29.6u l=29.6u
Xunit15 vout vss cap_cmim w=29.6u l=29.6u
Xunit16 vout vss cap_cmim w=29.6u l=29.6u
Xunit17 vout vss cap_cmim w=29.6u l=29.6u
Xunit18 vout vss cap_cmim w=29.6u l=29.6u
Xunit19 vout vss cap_cmim w=29.6u l=29.6u
Xunit20 vout vss cap_cmim w=29.6u l=29.6u
Xunit21 vout vss cap_cmim w=29.6u l=29.6u
Xunit22 vout vss cap_cmim w=29.6u l=29.6u
Xunit23 vout vss cap_cmim w=29.6u l=29.6u
Xunit24 vout vss cap_cmim w=29.6u l=29.6u
Xunit25 vout vss cap_cmim w=29.6u l=29.6u
.ends rb_reservoir
