* ronboost replica follower

.subckt rb_replica vout vfb ibias vss
* follower, drawn like the pixel reset device
Mfollow vout vout vfb vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* bias mirror, ibias in at 1:3
Mref ibias ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Msink1 vfb ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Msink2 vfb ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Msink3 vfb ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends rb_replica
