// ronboost model regulation bench

`timescale 1ns / 1ps

module rb_model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vdd = 1.2;
    real vrst = 1.8;
    real iload = 200.0e-9;
    real vout;
    real vfb;
    logic dec;
    logic rdy;
    logic sr;
    logic sb;
    logic pgood;

    real stop_us = 37.0;
    real precharge_v = 0.0;
    real release_us = 8.8;
    real from_us = 0.0;
    real to_us = 0.0;
    real sample_ns = 10.0;
    string waves_path;
    integer waves = 0;

    real charge_from;
    real energy_from;
    real load_energy;
    real vout_area;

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

    // Read the run's settings
    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vrst=%f", vrst));
        void'($value$plusargs("iload=%f", iload));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("precharge_v=%f", precharge_v));
        void'($value$plusargs("release_us=%f", release_us));
        void'($value$plusargs("from_us=%f", from_us));
        void'($value$plusargs("to_us=%f", to_us));
        if ($value$plusargs("waves=%s", waves_path)) begin
            waves = $fopen(waves_path, "w");
            if (waves == 0) begin
                $fatal(1, "rb_model_tb: cannot write %0s", waves_path);
            end
            $fdisplay(waves, "time v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(precharge_gate)");
        end
    end

    // Clock at 1 MHz, rising at 0.5 us, and reset released at 3 us
    always begin
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    end

    initial begin
        #3000 rst_n = 1'b1;
    end

    // Hold vout on a precharge ramp from 2 us to 8 us until the switch opens
    initial begin
        if (precharge_v > 0.0) begin
            dut.hold = 1'b1;
            while ($realtime < release_us * 1000.0) begin
                dut.hold_v = $realtime < 2000.0 ? 0.0
                           : $realtime < 8000.0 ? precharge_v * ($realtime - 2000.0) / 6000.0
                           : precharge_v;
                #1;
            end
            dut.hold = 1'b0;
        end
    end

    // Write the waves as ngspice's wrdata does, with the supply current over each sample
    initial begin : sampling
        real last_charge;
        real level;
        last_charge = 0.0;
        #0.001;
        forever begin
            level = $realtime < release_us * 1000.0 ? -0.3 : 3.0;
            if (waves != 0) begin
                $fdisplay(waves, "%.9e %.6f %.9f %.9f %.6f %.6f %.3f %.3f %.3f %.3f %.9e %.9e %.3f",
                    $realtime * 1.0e-9, clk ? vdd : 0.0, vout, vfb, vrst, vdd,
                    sr ? vdd : 0.0, sb ? vdd : 0.0, dec ? vdd : 0.0, pgood ? vdd : 0.0,
                    -(dut.supply_charge_c - last_charge) / (sample_ns * 1.0e-9), iload, level);
            end
            last_charge = dut.supply_charge_c;
            #(sample_ns);
        end
    end

    // Total the supply and load energy and the mean vout over the window
    initial begin
        load_energy = 0.0;
        vout_area = 0.0;
        if (to_us > from_us) begin
            #(from_us * 1000.0);
            charge_from = dut.supply_charge_c;
            energy_from = dut.supply_energy_j;
            while ($realtime < to_us * 1000.0) begin
                #1;
                load_energy = load_energy + vout * iload * 1.0e-9;
                vout_area = vout_area + vout * 1.0e-9;
            end
            $display("window_us %.3f %.3f", from_us, to_us);
            $display("supply_charge_c %.9e", dut.supply_charge_c - charge_from);
            $display("supply_energy_j %.9e", dut.supply_energy_j - energy_from);
            $display("load_energy_j %.9e", load_energy);
            $display("vout_mean_v %.9f", vout_area / ((to_us - from_us) * 1.0e-6));
        end
    end

    initial begin
        #(stop_us * 1000.0);
        if (waves != 0) begin
            $fclose(waves);
        end
        $display("rb_model_tb: stopped at %.3f us, vout %.6f V, pgood %b", $realtime / 1000.0, vout, pgood);
        $finish;
    end

endmodule
