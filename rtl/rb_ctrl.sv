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

    // The count is a shift register with one nonlinear feedback bit in every mode, so most of
    // the next-state logic is wiring. With pgood high it shifts on each high decision and
    // clears on a low one. From 00000 it visits all 32 codes (00000 00001 00011 00111 01111
    // 11111 11110 ...) and reaches 10000 after 31 highs in a row, so the 32nd drops pgood.
    // With pgood low, count[4] holds instead of shifting and marks the arming periods. Before
    // arming, count[3:0] fills with ones (0000 until rdy is first registered, then 0001 up to
    // 1111 for three or more highs). The arming edge shifts in a one, giving 0011, 0111 or
    // 1111, and the count then runs through 0110 or 1110 to 1100 1001 0010 0100 1000 0000.
    // pgood rises on the edge that leaves 0000, the eighth after arming, and the count moves
    // to 00000.

    logic       gated_clock;
    logic       clock_enable;

    logic [4:0] count;
    logic [4:0] count_next;
    logic       feedback;
    logic       low_zero;
    logic       count_end;
    logic       step;
    logic       fall;
    logic       full;

    // Decode the count
    assign feedback  = !(count[4] ^ (count[2] && !count[1] && (count[3] || count[0])));
    assign low_zero  = count[3:0] == 4'd0;
    assign count_end = count[4] && low_zero;
    assign fall      = pgood && dec && count_end;
    assign full      = dec && (pgood ? count[4] || count[3] || count[2] || (count[1] && !count[0])
                                     : !count[4] && count[3]);

    // Gate the clock
    // The gate is closed only in steady regulation, with pgood high, dec low and the count
    // at 00000.
    assign clock_enable = !rdy || dec || !pgood || !low_zero || count[4];

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK (clk),
        .GATE(clock_enable)
    );

    // Shift the count
    // A fall loads 0 1111, so the pump stays at full strength while dec is still high.
    assign step = dec || !pgood;

    always_comb begin
        count_next = 5'd0;
        if (rdy) begin
            count_next[3:0] = ({4{step}} & {count[2:0], feedback}) | {4{fall}};
            if (pgood) begin
                count_next[4] = dec && count[3];
            end else begin
                count_next[4] = count[4] ? !low_zero : !dec && count[0];
            end
        end
    end

    // Register the slices, pgood and the count
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            sr    <= 1'b0;
            sb    <= 1'b0;
            pgood <= 1'b0;
            count <= 5'd0;
        end else begin
            sr    <= sr ^ (!rdy || dec);
            sb    <= sb ^ (!rdy || full);
            pgood <= rdy && (pgood ? !fall : count_end);
            count <= count_next;
        end
    end

endmodule
