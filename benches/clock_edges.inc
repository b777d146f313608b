* ronboost bench clock edges

* stack each edge from eight sources
* Each source moves vdd/8 in 0.25 ns, so ngspice has a breakpoint every 0.25 ns along the edge.
* A single source let a time point land one rounding step short of the edge, ngspice then
* stepped about 1 ns into it, and the kit cells' models returned NaN (note on clock-edge stops).
vclock0 clk_step0 0 pulse(0 {vdd/8} 500n 0.25n 0.25n 499.75n 1u)
vclock1 clk_step1 clk_step0 pulse(0 {vdd/8} 500.25n 0.25n 0.25n 499.75n 1u)
vclock2 clk_step2 clk_step1 pulse(0 {vdd/8} 500.5n 0.25n 0.25n 499.75n 1u)
vclock3 clk_step3 clk_step2 pulse(0 {vdd/8} 500.75n 0.25n 0.25n 499.75n 1u)
vclock4 clk_step4 clk_step3 pulse(0 {vdd/8} 501n 0.25n 0.25n 499.75n 1u)
vclock5 clk_step5 clk_step4 pulse(0 {vdd/8} 501.25n 0.25n 0.25n 499.75n 1u)
vclock6 clk_step6 clk_step5 pulse(0 {vdd/8} 501.5n 0.25n 0.25n 499.75n 1u)
vclock7 clk_full clk_step6 pulse(0 {vdd/8} 501.75n 0.25n 0.25n 499.75n 1u)
