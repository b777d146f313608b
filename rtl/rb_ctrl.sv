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

    // One five-bit counter serves every filter, so the controller fits in eight flip-flops.
    // With pgood high it is the run of high decisions (0 to 31). With pgood low, run holds
    // the same run saturated at 3 and period counts the rdy-high periods after arming (0 means
    // not armed). The period just after arming is coded as period 1 with run 2, a pair that
    // cannot occur otherwise, so pgood still rises on the eighth edge after the arming one.
    // A run already under way when pgood rises is carried in as at most 4.
    localparam logic [4:0] ARMING = 5'b001_10;

    logic [4:0] count;
    logic [4:0] count_next;
    logic       pgood_next;

    logic [2:0] period;
    logic [1:0] run;
    logic [1:0] run_next;
    logic       long_run;
    logic       saturated;

    logic       slice_enable;
    logic       counter_enable;
    logic       upper_enable;
    logic       slice_clk;
    logic       counter_clk;
    logic       upper_clk;

    assign period    = count[4:2];
    assign run       = count[1:0];
    assign run_next  = !dec ? 2'd0 : (run == 2'd3) ? 2'd3 : run + 2'd1;
    assign long_run  = pgood ? (count >= 5'd3) : (run == 2'd3);
    assign saturated = !pgood && count == 5'd3;

    // Step the power-good filter
    always_comb begin
        pgood_next = pgood;
        count_next = count;
        if (!rdy) begin
            pgood_next = 1'b0;
            count_next = '0;
        end else if (pgood) begin
            if (!dec) begin
                count_next = '0;
            end else if (count == 5'd31) begin
                pgood_next = 1'b0;
                count_next = {3'd0, 2'd3};
            end else begin
                count_next = count + 5'd1;
            end
        end else if (period == 3'd0) begin
            // Arm only on a low decision that follows a high one taken with rdy high. The
            // first decision after rdy rises may be stale, and it can never arm.
            if (!dec && run != 2'd0) begin
                count_next = ARMING;
            end else begin
                count_next = {3'd0, run_next};
            end
        end else if (count == ARMING) begin
            count_next = {3'd1, 1'b0, dec};
        end else if (period == 3'd7) begin
            pgood_next = 1'b1;
            count_next = dec ? {3'd0, run} + 5'd1 : 5'd0;
        end else begin
            count_next = {period + 3'd1, run_next};
        end
    end

    // Gate the clocks
    // Each enable is written out rather than compared with the next state, which would cost
    // about 60 transistors. The counter enable is false only where nothing changes, and the
    // upper enable is false where at most count[0] changes. The upper gate runs from the
    // counter clock, so its own clock load is paid only in periods that move the counter.
    assign slice_enable   = !rdy || dec;
    assign counter_enable = rdy ? (dec ? !saturated : count != 5'd0) : (pgood || count != 5'd0);
    assign upper_enable   = !rdy  ? (pgood || count[4:1] != 4'd0) :
                            pgood ? (dec ? count[0] : count[4:1] != 4'd0) :
                            (period != 3'd0) || (dec ? run == 2'd1 : run != 2'd0);

    sg13g2_lgcp_1 slice_gate (
        .GCLK(slice_clk),
        .CLK (clk),
        .GATE(slice_enable)
    );

    sg13g2_lgcp_1 counter_gate (
        .GCLK(counter_clk),
        .CLK (clk),
        .GATE(counter_enable)
    );

    sg13g2_lgcp_1 upper_gate (
        .GCLK(upper_clk),
        .CLK (counter_clk),
        .GATE(upper_enable)
    );

    // Toggle the slices
    // The slice clock runs only when the regulation slice moves, and the boost slice moves
    // with it in start-up and at full strength.
    always_ff @(posedge slice_clk or negedge rst_n) begin
        if (!rst_n) begin
            sr <= 1'b0;
            sb <= 1'b0;
        end else begin
            sr <= !sr;
            sb <= sb ^ (!rdy || long_run);
        end
    end

    // Update the counter
    always_ff @(posedge counter_clk or negedge rst_n) begin
        if (!rst_n) begin
            count[0] <= 1'b0;
        end else begin
            count[0] <= count_next[0];
        end
    end

    always_ff @(posedge upper_clk or negedge rst_n) begin
        if (!rst_n) begin
            count[4:1] <= '0;
            pgood      <= 1'b0;
        end else begin
            count[4:1] <= count_next[4:1];
            pgood      <= pgood_next;
        end
    end

endmodule
