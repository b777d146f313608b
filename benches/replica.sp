ronboost replica bench

.include ../circuits/rb_replica.spice

* supplies and bias
vsupply vdd 0 dc {vdd}
vvout vout 0 dc 2.8
iref vdd ibias dc 10n
rbias ibias 0 1g
vref vrst 0 dc {vrst}

* follower under test, loaded by the comparator input cap
xrep vout vfb ibias 0 rb_replica
xcin vfb 0 cap_cmim w=7u l=7u

.dc vvout 2.0 3.6 0.002
.meas dc target_v find v(vout) when v(vfb)=v(vrst)
.meas dc vgs_mv param='(target_v - vrst) * 1000'
.meas dc ibias_v find v(ibias) when v(vfb)=v(vrst)
.meas dc ifollow_a find i(vvout) when v(vfb)=v(vrst)
.end
