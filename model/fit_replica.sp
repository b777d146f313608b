ronboost model fit, replica follower

* bias and a sweep of vout
vvout vout 0 dc 2.8
iref vbias ibias dc 10n
vbias vbias 0 dc {vdd}
rbias ibias 0 1g

* follower loaded by the comparator input cap
xreplica vout vfb ibias 0 rb_replica
xinput vfb 0 cap_cmim w=7u l=7u

* target at vfb = vrst, and the slope 50 mV above it
.dc vvout 2.0 3.6 0.002
.meas dc target_v find v(vout) when v(vfb)=v(vrst_node)
.meas dc target_up_v find v(vout) when v(vfb)='vrst + 0.05'
.meas dc ifollow_a find i(vvout) when v(vfb)=v(vrst_node)
vreference vrst_node 0 dc {vrst}
.control
run
rusage
quit
.endc
.end
