ronboost model fit, reservoir capacitance

* ramp the reservoir by 0.4 V in 1 us
vramp vout 0 pwl(0 2.5 1u 2.5 2u 2.9 3u 2.9)
xreservoir vout 0 rb_reservoir

.tran 10n 3u 0 10n
.meas tran iramp avg i(vramp) from=1.2u to=1.8u
.meas tran c_out_pf param='-iramp / 0.4e6 * 1e12'
.control
run
rusage
quit
.endc
.end
