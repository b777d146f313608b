// ronboost plant stand-in

// A coarse plant with the ports of rb_model, used only while model/rb_model.sv is not at
// hand. Each toggle of sr or sb moves a fixed charge into the reservoir, the load drains it,
// and the comparator decides on the falling edge.
module rb_model (
    input  logic clk,
    input  logic rst_n,
    input  real  vdd,
    input  real  vrst,
    input  real  iload,
    output real  vout,
    output real  vfb,
    output logic dec,
    output logic rdy,
    output logic sr,
    output logic sb,
    output logic pgood
);

    localparam real reservoir  = 33e-12;
    localparam real q_reg      = 0.8e-12;
    localparam real q_boost    = 1.0e-12;
    localparam real period     = 1e-6;
    localparam real vgs        = 0.9;
    localparam real rdy_level  = 2.3;

    logic sr_last;
    logic sb_last;

    rb_ctrl ctrl (
        .clk  (clk),
        .rst_n(rst_n),
        .dec  (dec),
        .rdy  (rdy),
        .sr   (sr),
        .sb   (sb),
        .pgood(pgood)
    );

    initial begin
        vout    = 0.0;
        vfb     = 0.0;
        dec     = 1'b0;
        rdy     = 1'b0;
        sr_last = 1'b0;
        sb_last = 1'b0;
    end

    // Move charge on each pump edge and drain the load over the period
    always @(posedge clk) begin
        #5;
        if (sr !== sr_last) vout = vout + q_reg / reservoir;
        if (sb !== sb_last) vout = vout + q_boost / reservoir;
        sr_last = sr;
        sb_last = sb;
        vout = vout - iload * period / reservoir;
        if (vout < 0.0) vout = 0.0;
        if (vout > 3.0 * vdd) vout = 3.0 * vdd;
        vfb = vout > vgs ? vout - vgs : 0.0;
    end

    // Decide on the falling edge
    always @(negedge clk) begin
        rdy = vout > rdy_level;
        dec = vfb < vrst;
    end

endmodule
