ronboost pump core bench

.include ../circuits/rb_pump.spice

* corner targets from the replica bench, picked by the supply
.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'
.param vtop = 'vtarget + 0.075'

* supply ramped from 0 V, as in the whole circuit
vpump vdd_src 0 pwl(0 0 2u {vdd})
rpump vdd_src vdd 1

* phases of both slices, one edge a microsecond from 3 us
* The plates are complementary with aligned edges. Each switch phase closes 200 ns after its
* plate has risen and opens 20 ns before it falls. This is an ideal order, not the timing of
* rb_phases, which moves the switch phases a few nanoseconds before the plates.
vp1 p1 0 pulse(0 {vdd} 3u 2n 2n 998n 2u)
vp2 p2 0 pulse({vdd} 0 3u 2n 2n 998n 2u)
vs1 s1 0 pulse(0 {vdd} 3.2u 2n 2n 778n 2u)
vs2 s2 0 pulse(0 {vdd} 4.2u 2n 2n 778n 2u)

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
