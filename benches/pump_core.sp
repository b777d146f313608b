ronboost pump core bench

.include ../circuits/rb_pump.spice

* corner targets from the replica bench, picked by the supply
.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'
.param vtop = 'vtarget + 0.075'

* supply ramped from 0 V, as in the whole circuit
vpump vdd_src 0 pwl(0 0 2u {vdd})
rpump vdd_src vdd 1

* phase timing of rb_phases, picked by the supply
* From the phases bench at slow, typ and fast: after each toggle the closed switch phase opens
* (switch_open_ns), the other closes after the dead time (switch_close_ns), and the plates cross
* later still (plate_cross_ns). Each ramp is the measured 10 to 90 % edge over 0.8.
.param topen = '(vdd < 1.14) ? 0.38n : ((vdd > 1.26) ? 0.16n : 0.23n)'
.param tclose = '(vdd < 1.14) ? 4.53n : ((vdd > 1.26) ? 2.10n : 2.94n)'
.param tcross = '(vdd < 1.14) ? 6.67n : ((vdd > 1.26) ? 4.83n : 5.22n)'
.param tswitch = '(vdd < 1.14) ? 0.24n : ((vdd > 1.26) ? 0.14n : 0.18n)'
.param tplate = '(vdd < 1.14) ? 0.90n : ((vdd > 1.26) ? 0.69n : 0.68n)'

* phases of both slices, one toggle a microsecond from 3 us, each through 1 kOhm
* Until 3 us the slices rest in the phase that rb_phases holds in reset (p2 and s2 high).
vp1 p1_src 0 pulse(0 {vdd} {3u + tcross - tplate / 2} {tplate} {tplate} {1u - tplate} 2u)
vp2 p2_src 0 pulse({vdd} 0 {3u + tcross - tplate / 2} {tplate} {tplate} {1u - tplate} 2u)
vs1 s1_src 0 pulse(0 {vdd} {3u + tclose - tswitch / 2} {tswitch} {tswitch} {1u - tclose + topen - tswitch} 2u)
vs2 s2_src 0 pulse({vdd} 0 {3u + topen - tswitch / 2} {tswitch} {tswitch} {1u + tclose - topen - tswitch} 2u)
rp1 p1_src p1 1k
rp2 p2_src p2 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k

xpump p1 p2 s1 s2 p1 p2 s1 s2 vdd vout 0 rb_pump

* output held at the top of the band
* The hold ramps at 0.3 V/us and sinks at most 10 uA, so no step reaches the
* capacitor-coupled switch drivers.
vhold hold 0 pwl(0 0 2u 0 12u {vtop})
vsense vout held 0
bhold held 0 i='max(-10u, min(10u, (v(held) - v(hold)) / 100))'
cout vout 0 1p

.save v(vout) i(vsense)
.tran 1n 20u 0 20n

* current of both slices over six edges at the top of the band
.meas tran qtop integ i(vsense) from=14u to=20u
.meas tran vout_top_v avg v(vout) from=14u to=20u
.meas tran i_both_ua param='qtop / 6u * 1e6'
.end
