// ronboost pump controller

module rb_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    input  logic rdy,
    output logic sr,
    output logic sb,
    output logic pgood
);

    // Five bits of count serve every filter, so the controller fits in eight flip-flops.
    // run is a synchronous two-bit count of high decisions and period a ripple counter above
    // it. With pgood high they form one five-bit run of high decisions (4 * period + run),
    // and the carry out of period toggles pgood low on the 32nd. With pgood low, run saturates
    // at 3 and period counts the periods after arming (0 means not armed), and the same carry
    // raises pgood. The period just after arming is coded as period 1 with run 2, a pair that
    // cannot occur otherwise, and period holds for that one edge, so pgood rises on the eighth
    // edge after the arming one. A run already under way when pgood rises is carried in as at
    // most 3.

    logic       count_clk;
    logic       count_enable;
    logic       clear_n;
    logic       ready_clear_n;

    logic [1:0] run;
    logic [1:0] run_next;
    logic [2:0] period;
    logic [2:0] period_n;
    logic       period_busy;
    logic       period_full;
    logic       period_step;
    logic       just_armed;
    logic       arming;
    logic       long_run;

    logic       sr_next;
    logic       sb_next;
    logic       pgood_next;
    logic       period0_next;

    // Decode the count
    // With pgood low and period 1, run[1] is set only in the pair coded just after arming.
    assign period_busy = period != 3'd0;
    assign period_full = period == 3'd7;
    assign just_armed  = !pgood && period[0] && period_n[1] && period_n[2] && run[1];
    assign arming      = !pgood && !period_busy && run != 2'd0 && !dec;
    assign long_run    = run == 2'b10 || (pgood && period_busy);

    // Gate the clock
    // Every flip-flop except the upper period stages runs from this one gated clock. It is
    // idle in regulation whenever dec is low and the count is zero.
    assign count_enable = !rdy || dec || run != 2'd0 || period_busy;

    sg13g2_lgcp_1 count_gate (
        .GCLK(count_clk),
        .CLK (clk),
        .GATE(count_enable)
    );

    // Clear the count while the gated clock is high
    // Clear run and period in the first half of a period whose decision breaks a run with
    // pgood high, and everything with rdy low. Each clear lies between a rising edge and the
    // following falling one, so it acts as a synchronous clear on that rising edge and
    // releases half a period before the next.
    assign ready_clear_n = rst_n && !(count_clk && !rdy);
    assign clear_n       = rst_n && !(count_clk && (!rdy || (pgood && !dec)));

    // Step the slices
    assign sr_next = sr ^ (!rdy || dec);
    assign sb_next = sb ^ (!rdy || (dec && long_run));

    sg13g2_dfrbpq_1 sr_flop (
        .Q      (sr),
        .CLK    (count_clk),
        .D      (sr_next),
        .RESET_B(rst_n)
    );

    sg13g2_dfrbpq_1 sb_flop (
        .Q      (sb),
        .CLK    (count_clk),
        .D      (sb_next),
        .RESET_B(rst_n)
    );

    // Step the run count
    // run is Gray coded (0, 1, 3, 2 for runs of 0 to 3), so saturating and wrapping differ
    // in run[1] alone.
    always_comb begin
        if (!dec) begin
            run_next = arming ? 2'b11 : 2'b00;
        end else if (just_armed) begin
            run_next = 2'b01;
        end else begin
            run_next[0] = !run[1];
            run_next[1] = run[0] || (run[1] && (!pgood || period_full));
        end
    end

    sg13g2_dfrbpq_1 run0_flop (
        .Q      (run[0]),
        .CLK    (count_clk),
        .D      (run_next[0]),
        .RESET_B(clear_n)
    );

    sg13g2_dfrbpq_1 run1_flop (
        .Q      (run[1]),
        .CLK    (count_clk),
        .D      (run_next[1]),
        .RESET_B(clear_n)
    );

    // Step the period counter
    // Only the lowest stage is synchronous. The others ripple from the stage below, and
    // pgood toggles on the carry out of the top one.
    assign period_step  = pgood ? (dec && run == 2'b10) : (arming || (period_busy && !just_armed));
    assign period0_next = period[0] ^ period_step;

    sg13g2_dfrbp_1 period0_flop (
        .Q      (period[0]),
        .Q_N    (period_n[0]),
        .CLK    (count_clk),
        .D      (period0_next),
        .RESET_B(clear_n)
    );

    sg13g2_dfrbp_1 period1_flop (
        .Q      (period[1]),
        .Q_N    (period_n[1]),
        .CLK    (period_n[0]),
        .D      (period_n[1]),
        .RESET_B(clear_n)
    );

    sg13g2_dfrbp_1 period2_flop (
        .Q      (period[2]),
        .Q_N    (period_n[2]),
        .CLK    (period_n[1]),
        .D      (period_n[2]),
        .RESET_B(clear_n)
    );

    // Toggle pgood on the period carry
    // Clearing period with pgood high also clocks this stage when the top stage was set.
    // dec is low then, and it has been low since the falling edge, so holding pgood on a low
    // dec masks that edge without a race. Every real fall comes with dec high.
    assign pgood_next = !(pgood && dec);

    sg13g2_dfrbpq_1 pgood_flop (
        .Q      (pgood),
        .CLK    (period_n[2]),
        .D      (pgood_next),
        .RESET_B(ready_clear_n)
    );

endmodule
