// rb_ctrl reset test

`timescale 1ns / 1ps

module rb_ctrl_reset_tb;

    localparam real half_period = 500.0;
    localparam int  periods     = 60;

    logic  clk;
    logic  rst_n;
    logic  dec;
    logic  rdy;
    wire   sr;
    wire   sb;
    wire   pgood;
    string phase;
    int    unknown;
    int    checks;
    int    seed;
    int    period;

    rb_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .dec  (dec),
        .rdy  (rdy),
        .sr   (sr),
        .sb   (sb),
        .pgood(pgood)
    );

    // Count unknown outputs at one instant
    task automatic check(input string when);
        checks++;
        if ($isunknown(sr) || $isunknown(sb) || $isunknown(pgood)) begin
            unknown += $isunknown(sr) + $isunknown(sb) + $isunknown(pgood);
            $display("reset: unknown output %s (sr %b sb %b pgood %b)", when, sr, sb, pgood);
        end
    endtask

    // Start the clock high at 100 ns, rising every microsecond from 1100 ns
    initial begin
        clk = 1'bx;
        #100;
        clk = 1'b1;
        forever #(half_period) clk = !clk;
    end

    // Decide on each falling edge with a fixed seed, dropping rdy twice
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            period++;
            rdy <= period > 6 && (period < 30 || period > 31);
            dec <= ($random(seed) & 3) != 0;
        end
    end

    // Check after every edge once reset has been asserted
    always @(clk) begin
        if (rst_n !== 1'bx) begin
            #1 check("after a clock edge");
        end
    end

    initial begin
        unknown = 0;
        checks  = 0;
        period  = 0;
        seed    = 14;
        rst_n   = 1'bx;
        dec     = 1'bx;
        rdy     = 1'bx;
        if (!$value$plusargs("phase=%s", phase)) begin
            $display("reset: no +phase= given");
            $finish;
        end

        // Assert reset with the clock and inputs still unknown
        #50;
        rst_n = 1'b0;
        #1 check("in reset");
        #250;
        dec = 1'b0;
        rdy = 1'b0;

        // Release in the phase asked for
        if (phase == "high") begin
            @(posedge clk);
            @(posedge clk);
            #(half_period / 2);
        end else if (phase == "low") begin
            @(negedge clk);
            @(negedge clk);
            #(half_period / 2);
        end else if (phase == "rise") begin
            @(posedge clk);
            @(posedge clk);
        end else if (phase == "fall") begin
            @(negedge clk);
            @(negedge clk);
        end else begin
            $display("reset: unknown phase %s", phase);
            $finish;
        end
        $display("reset: releasing rst_n at %0.0f ns with clk %b", $realtime, clk);
        rst_n = 1'b1;
        #1 check("at release");

        // Run through start-up, regulation and full strength
        repeat (periods) @(negedge clk);
        $display("reset: phase %s, %0d checks, pgood %b", phase, checks, pgood);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
