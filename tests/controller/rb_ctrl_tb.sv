// rb_ctrl testbench around the model

`timescale 1ns / 1ps

module rb_ctrl_tb;

    localparam int  power_up_periods = 300;
    localparam real half_period      = 500.0;

    logic clk;
    logic rst_n;
    real  vdd;
    real  vrst;
    real  iload;
    real  vout;
    real  vfb;
    logic dec;
    logic rdy;
    logic sr;
    logic sb;
    logic pgood;

    int failures;
    int period;

    rb_model dut (
        .clk  (clk),
        .rst_n(rst_n),
        .vdd  (vdd),
        .vrst (vrst),
        .iload(iload),
        .vout (vout),
        .vfb  (vfb),
        .dec  (dec),
        .rdy  (rdy),
        .sr   (sr),
        .sb   (sb),
        .pgood(pgood)
    );

    // Drive the clock, rising at 500 ns and falling on every microsecond
    initial begin
        clk = 1'b0;
        forever #(half_period) clk = !clk;
    end

    // Reference of the mode table
    // The reference keeps the table's own terms (decisions taken since rdy was registered,
    // arming periods, highs in a row) and shares no state encoding with the design.
    logic ref_sr;
    logic ref_sb;
    logic ref_pgood;
    bit   ref_seen;
    bit   ref_arming;
    int   ref_arm_periods;
    int   ref_highs;
    bit   ref_full;
    int   ref_rises;
    int   ref_drops;
    int   ref_full_edges;

    task automatic reference_reset();
        ref_sr          = 1'b0;
        ref_sb          = 1'b0;
        ref_pgood       = 1'b0;
        ref_seen        = 1'b0;
        ref_arming      = 1'b0;
        ref_arm_periods = 0;
        ref_highs       = 0;
        ref_full        = 1'b0;
    endtask

    task automatic reference_step(input logic decision, input logic ready);
        ref_full = 1'b0;
        if (!ready) begin
            ref_sr     = !ref_sr;
            ref_sb     = !ref_sb;
            ref_pgood  = 1'b0;
            ref_seen   = 1'b0;
            ref_arming = 1'b0;
            ref_highs  = 0;
        end else begin
            if (ref_seen) ref_highs = decision ? ref_highs + 1 : 0;
            ref_full = decision && !ref_arming && ref_highs >= 4;
            if (decision) ref_sr = !ref_sr;
            if (ref_full) begin
                ref_sb = !ref_sb;
                ref_full_edges++;
            end
            if (ref_pgood) begin
                if (ref_highs >= 32) begin
                    ref_pgood = 1'b0;
                    ref_drops++;
                end
            end else if (ref_arming) begin
                ref_arm_periods++;
                if (ref_arm_periods == 8) begin
                    ref_rises++;
                    ref_pgood  = 1'b1;
                    ref_arming = 1'b0;
                    ref_highs  = 0;
                end
            end else if (ref_seen && !decision) begin
                ref_arming      = 1'b1;
                ref_arm_periods = 0;
            end
            ref_seen = 1'b1;
        end
    endtask

    initial reference_reset();

    always @(negedge rst_n) reference_reset();

    logic sampled_dec;
    logic sampled_rdy;

    always @(posedge clk) begin
        sampled_dec = dut.dec;
        sampled_rdy = dut.rdy;
        if (rst_n === 1'b1) reference_step(sampled_dec, sampled_rdy);
    end

    // Compare the outputs with the reference before each decision
    always @(negedge clk) begin
        period++;
        if (rst_n === 1'b1 || rst_n === 1'b0) begin
            if ({sr, sb, pgood} !== {ref_sr, ref_sb, ref_pgood}) begin
                failures++;
                $display("controller: FAIL period %0d: sr sb pgood %b%b%b, reference %b%b%b (dec %b rdy %b)",
                         period, sr, sb, pgood, ref_sr, ref_sb, ref_pgood, sampled_dec, sampled_rdy);
            end
        end
    end

    // Check one condition
    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("controller: FAIL period %0d: %s", period, what);
        end
    endtask

    // Force one decision on the falling edge and return at the next one
    logic forced_dec;
    logic forced_rdy;
    logic last_sr;
    logic last_sb;
    bit   sr_moved;
    bit   sb_moved;

    task automatic decide(input logic decision, input logic ready);
        forced_dec = decision;
        forced_rdy = ready;
        last_sr = sr;
        last_sb = sb;
        @(negedge clk);
        sr_moved = sr !== last_sr;
        sb_moved = sb !== last_sb;
    endtask

    task automatic decide_many(input logic decision, input logic ready, input int count);
        repeat (count) decide(decision, ready);
    endtask

    // Reset mid-period and release it half a period later
    task automatic pulse_reset(input string mode);
        #(half_period / 2);
        rst_n = 1'b0;
        #1;
        expect_true({sr, sb, pgood} === 3'b000, {"reset clears sr, sb and pgood in ", mode});
        @(negedge clk);
        decide(1'b1, 1'b1);
        expect_true(!sr_moved && !sb_moved, {"slices frozen in reset in ", mode});
        #(half_period / 2);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    // Bring the forced controller to pgood high from reset
    task automatic arm_to_pgood();
        decide_many(1'b1, 1'b0, 3);
        decide(1'b1, 1'b1);
        decide(1'b0, 1'b1);
        decide_many(1'b0, 1'b1, 8);
        expect_true(pgood === 1'b1, "pgood high 8 periods after arming");
    endtask

    localparam int random_periods = 5000;

    string pattern = "1001011010001";
    int    seed;
    int    length;
    int    count;
    int    edges;
    int    low_decisions;

    initial begin
        failures = 0;
        period   = 0;
        vdd      = 1.2;
        vrst     = 1.8;
        iload    = 200e-9;
        rst_n    = 1'bx;
        #1;
        rst_n    = 1'b0;

        // Power up in closed loop
        $display("controller: power-up in closed loop");
        #2999;
        rst_n = 1'b1;
        count = 0;
        while (pgood !== 1'b1 && count < power_up_periods) begin
            @(negedge clk);
            count++;
        end
        expect_true(pgood === 1'b1, "pgood rises in closed loop");
        $display("controller: pgood rose %0d periods after reset, vout %.3f V", count, vout);

        // Regulate in closed loop, one edge for each high decision
        $display("controller: regulation in closed loop");
        edges         = 0;
        low_decisions = 0;
        repeat (40) begin
            @(posedge clk);
            if (!dut.dec) low_decisions++;
            last_sr = sr;
            @(negedge clk);
            if (sr !== last_sr) edges++;
        end
        expect_true(low_decisions > 0 && edges > 0, "regulation both moves and skips");
        expect_true(pgood === 1'b1, "pgood stays high in regulation");
        $display("controller: %0d regulation edges, %0d skipped pulses in 40 periods", edges, low_decisions);

        // Draw a row-line step from vout in closed loop
        $display("controller: row-line step in closed loop");
        iload = 2.9e-6;
        @(negedge clk);
        iload = 200e-9;
        repeat (40) begin
            @(negedge clk);
            expect_true(pgood === 1'b1, "pgood holds through a row-line step in closed loop");
        end

        // Step the controller with forced decisions from here on
        $display("controller: reset, then start-up with forced decisions");
        forced_dec = dut.dec;
        forced_rdy = dut.rdy;
        force dut.dec = forced_dec;
        force dut.rdy = forced_rdy;
        pulse_reset("regulation");
        for (int index = 0; index < 5; index++) begin
            decide(index % 2, 1'b0);
            expect_true(sr_moved && sb_moved, "both slices move every start-up period");
            expect_true(pgood === 1'b0, "pgood low in start-up");
        end

        // Ignore a stale low decision taken as rdy is first registered
        $display("controller: stale low decision at rdy");
        decide(1'b0, 1'b1);
        expect_true(!sr_moved && !sb_moved, "a low decision moves no slice");
        decide_many(1'b1, 1'b1, 3);
        decide_many(1'b1, 1'b1, 10);
        expect_true(pgood === 1'b0, "a stale low decision does not arm pgood");

        // Arm and hold full strength off while arming
        $display("controller: arming with high decisions");
        decide(1'b0, 1'b1);
        count = 0;
        for (int index = 0; index < 8; index++) begin
            decide(1'b1, 1'b1);
            if (sb_moved) count++;
            expect_true(sr_moved, "each high decision moves the regulation slice while arming");
        end
        expect_true(count == 0, "full strength held off while arming");
        expect_true(pgood === 1'b1, "pgood rises 8 periods after arming, highs included");

        // Single decisions in regulation
        $display("controller: single decisions in regulation");
        decide(1'b0, 1'b1);
        for (int index = 0; index < pattern.len(); index++) begin
            decide(pattern[index] == "1", 1'b1);
            expect_true(sr_moved == (pattern[index] == "1"), "one regulation edge for each high decision");
            expect_true(!sb_moved, "boost slice frozen in regulation");
        end

        // Enter full strength on the fourth high in a row and leave it when dec falls
        $display("controller: full strength");
        decide(1'b0, 1'b1);
        for (int index = 1; index <= 10; index++) begin
            decide(1'b1, 1'b1);
            expect_true(sb_moved == (index >= 4), $sformatf("boost slice at high %0d in a row", index));
        end
        decide(1'b0, 1'b1);
        expect_true(!sr_moved && !sb_moved, "full strength ends when dec falls");
        decide_many(1'b1, 1'b1, 3);
        expect_true(!sb_moved, "full strength needs four new highs");
        expect_true(pgood === 1'b1, "pgood survives full strength");

        // A row-line step drops no pgood
        $display("controller: row-line step with forced decisions");
        decide(1'b0, 1'b1);
        decide_many(1'b1, 1'b1, 20);
        decide_many(1'b0, 1'b1, 3);
        expect_true(pgood === 1'b1, "pgood holds through 20 highs");

        // Drop pgood after 32 highs in a row, then arm again
        $display("controller: 32 highs in a row");
        for (int index = 1; index <= 32; index++) begin
            decide(1'b1, 1'b1);
            expect_true(pgood === (index < 32), $sformatf("pgood after high %0d in a row", index));
            if (index >= 4) expect_true(sb_moved, "full strength through a long run of highs");
        end
        decide_many(1'b1, 1'b1, 5);
        expect_true(sb_moved && pgood === 1'b0, "full strength stays on after pgood falls");
        decide(1'b0, 1'b1);
        decide_many(1'b0, 1'b1, 7);
        expect_true(pgood === 1'b0, "pgood low for 7 periods after arming");
        decide(1'b0, 1'b1);
        expect_true(pgood === 1'b1, "pgood back 8 periods after arming");

        // Drop pgood when rdy falls
        $display("controller: rdy falls");
        decide(1'b0, 1'b0);
        expect_true(pgood === 1'b0 && sr_moved && sb_moved, "rdy low drops pgood and starts both slices");
        decide(1'b1, 1'b1);
        decide(1'b0, 1'b1);
        decide_many(1'b0, 1'b1, 4);
        decide(1'b0, 1'b0);
        expect_true(sr_moved && sb_moved, "rdy falling while arming starts both slices");
        decide(1'b0, 1'b1);
        decide(1'b0, 1'b1);
        decide_many(1'b0, 1'b1, 7);
        expect_true(pgood === 1'b0, "rdy falling while arming restarts the arming");
        decide(1'b0, 1'b1);
        expect_true(pgood === 1'b1, "pgood 8 periods after the new arming");

        // Reset in each mode
        $display("controller: reset in every mode");
        pulse_reset("pgood high");
        arm_to_pgood();
        decide_many(1'b1, 1'b1, 6);
        expect_true(sb_moved, "full strength before its reset");
        pulse_reset("full strength");
        decide_many(1'b1, 1'b0, 2);
        pulse_reset("start-up");
        decide_many(1'b1, 1'b0, 2);
        decide(1'b1, 1'b1);
        decide(1'b0, 1'b1);
        decide_many(1'b0, 1'b1, 4);
        pulse_reset("arming");
        decide_many(1'b1, 1'b0, 2);
        decide_many(1'b1, 1'b1, 6);
        expect_true(sb_moved && pgood === 1'b0, "full strength before arming");
        pulse_reset("full strength before arming");
        arm_to_pgood();

        // Close the clock gate in steady regulation and open it again
        $display("controller: gated clock in steady regulation");
        decide_many(1'b0, 1'b1, 5);
        @(posedge clk);
        #1;
        expect_true(dut.ctrl.gated_clock === 1'b0, "gate closed in steady regulation");
        @(negedge clk);
        decide(1'b1, 1'b1);
        expect_true(sr_moved, "gate opens for a high decision");

        // Run random decisions against the reference
        $display("controller: %0d random periods", random_periods);
        seed  = 27;
        count = 0;
        ref_rises      = 0;
        ref_drops      = 0;
        ref_full_edges = 0;
        while (count < random_periods) begin
            if (($random(seed) & 63) == 0) begin
                pulse_reset("random decisions");
                count += 2;
            end else if (($random(seed) & 31) == 0) begin
                decide_many(1'b1, 1'b0, 1 + ($random(seed) & 3));
                count += 1;
            end else begin
                length = 1 + ($random(seed) & 7);
                if (($random(seed) & 7) == 0) length += 24 + ($random(seed) & 15);
                decide_many(1'b1, 1'b1, length);
                decide_many(1'b0, 1'b1, 1 + ($random(seed) & 7) * ($random(seed) & 1));
                count += length + 1;
            end
        end

        expect_true(ref_rises > 0 && ref_drops > 0 && ref_full_edges > 0,
                    "random decisions raise pgood, drop it on 32 highs and reach full strength");
        $display("controller: random decisions raised pgood %0d times, dropped it %0d times on 32 highs, %0d full-strength edges",
                 ref_rises, ref_drops, ref_full_edges);

        release dut.dec;
        release dut.rdy;
        $display("controller: %0d periods", period);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
