ronboost controller clocking bench

* supply
vsupply vdd 0 dc {vdd}

* clock and reset through 1 kOhm, as in the ctrl bench
vclock clk_source 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 0 0.3u 0 0.302u {vdd})
rreset rst_source rst_n 1k
xwire_clk clk 0 cparasitic c=10f

* gate enable: open for edges 1 to 11, closed after
venable enable 0 pwl(0 {vdd} 11.55u {vdd} 11.552u 0)

* the controller's clock gate and eight flip-flops that hold their data
* Each flip-flop feeds its own output back, so only the clock moves.
xgate gated_clock clk enable vdd 0 sg13g2_lgcp_1
xwire_gated_clock gated_clock 0 cparasitic c=5.5f
xflop1 q1 gated_clock q1 rst_n vdd 0 sg13g2_dfrbpq_1
xflop2 q2 gated_clock q2 rst_n vdd 0 sg13g2_dfrbpq_1
xflop3 q3 gated_clock q3 rst_n vdd 0 sg13g2_dfrbpq_1
xflop4 q4 gated_clock q4 rst_n vdd 0 sg13g2_dfrbpq_1
xflop5 q5 gated_clock q5 rst_n vdd 0 sg13g2_dfrbpq_1
xflop6 q6 gated_clock q6 rst_n vdd 0 sg13g2_dfrbpq_1
xflop7 q7 gated_clock q7 rst_n vdd 0 sg13g2_dfrbpq_1
xflop8 q8 gated_clock q8 rst_n vdd 0 sg13g2_dfrbpq_1

.save i(vsupply)
.tran 10n 21.6u 0 10n

* charge of one open period, and the current with the gate closed
.meas tran open_mean avg i(vsupply) from=1.9u to=10.9u
.meas tran closed_mean avg i(vsupply) from=12.9u to=20.9u
.meas tran clock_open_fc param='(closed_mean - open_mean) * 1e-6 * 1e15'
.meas tran clock_closed_na param='-closed_mean * 1e9'

* floor of the ctrl bench's regulation current, with the gate open in 8 of 20 one-microsecond
* periods (fC per microsecond is nA)
.meas tran clock_floor_na param='clock_closed_na + clock_open_fc * 8 / 20'

.control
echo "ctrl_clock: running 21.6 us"
run
rusage time
quit
.endc

.end
