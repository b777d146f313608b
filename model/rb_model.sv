// ronboost real-number model

`timescale 1ns / 1ps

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

    // Parameters at the typical corner, as the model bench printed them at typ at commit 63b7ebf,
    // each beside its fit deck and figure. A parameter file from the fit replaces them.

    // Reservoir (fit_reservoir.sp, fit_c_out_pf)
    real c_out_f = 32.97e-12;

    // Replica follower (fit_replica.sp, fit_vgs_mv and fit_follower_gain; fit_comparator.sp,
    // fit_i_replica_na)
    real vgs_v = 0.9022;
    real follower_gain = 0.9023;
    real i_replica_a = 29.75e-9;

    // Comparator (fit_comparator.sp, fit_offset_mv, fit_delay_ns, fit_rdy_on_v,
    // fit_i_comparator_vout_na, fit_i_comparator_vdd_na)
    real offset_v = 0.005554;
    real delay_s = 17.29e-9;
    real rdy_on_v = 2.269;
    real i_comparator_vout_a = 41.7e-9;
    real i_comparator_vdd_a = 13.95e-9;

    // Controller clock, and the charge from vdd of a rising dec while the gate is closed
    // (fit_comparator.sp, fit_i_ctrl_closed_na, fit_q_ctrl_open_fc, fit_q_dec_fc)
    real i_ctrl_closed_a = 22.4e-9;
    real q_ctrl_open_c = 295.5e-15;
    real q_dec_c = 147.6e-15;

    // Pump slices: charge into vout per edge g (v_open - vout), and charge from vdd per edge
    // ratio q + loss (fit_pump.sp, fit_g_reg_ff, fit_vopen_reg_v, fit_ratio_reg, fit_loss_reg_fc
    // and the same for boost)
    real g_reg_f = 933.0e-15;
    real vopen_reg_v = 3.577;
    real ratio_reg = 3.076;
    real loss_reg_c = 146.8e-15;
    real g_boost_f = 1.632e-12;
    real vopen_boost_v = 3.454;
    real ratio_boost = 2.67;
    real loss_boost_c = 668.5e-15;

    // Idle currents with both slices held (fit_pump.sp, fit_i_pump_idle_na, fit_i_phases_idle_na,
    // fit_i_pump_vout_na)
    real i_pump_idle_a = 38.13e-12;
    real i_phases_idle_a = 1.111e-9;
    real i_pump_vout_a = 11.56e-12;

    // Pump between edges: its share of the output capacitance, and the charge it draws from vdd
    // for each volt that vout falls (fit_pump.sp, fit_c_pump_pf, fit_c_pump_vdd_pf)
    real c_pump_f = 5.137e-12;
    real c_pump_vdd_f = 5.007e-12;

    // Target fixed at another corner's Vgs for the energy comparison; 0 tracks the replica
    real vgs_fixed_v = 0.0;

    // Integration step, ns
    real step_ns = 5.0;

    // Supply totals from the start of the run
    real supply_charge_c = 0.0;
    real supply_energy_j = 0.0;

    // Hold of vout by a bench, as the precharge switch does in the transistor benches
    logic hold = 1'b0;
    real hold_v = 0.0;

    logic sr_last;
    logic sb_last;
    real vgs_used;

    rb_ctrl ctrl (
        .clk  (clk),
        .rst_n(rst_n),
        .dec  (dec),
        .rdy  (rdy),
        .sr   (sr),
        .sb   (sb),
        .pgood(pgood)
    );

    // Set one parameter by name
    task automatic set_parameter(input string name, input real value);
        if (name == "c_out_f") begin
            c_out_f = value;
        end else if (name == "vgs_v") begin
            vgs_v = value;
        end else if (name == "follower_gain") begin
            follower_gain = value;
        end else if (name == "i_replica_a") begin
            i_replica_a = value;
        end else if (name == "offset_v") begin
            offset_v = value;
        end else if (name == "delay_s") begin
            delay_s = value;
        end else if (name == "rdy_on_v") begin
            rdy_on_v = value;
        end else if (name == "i_comparator_vout_a") begin
            i_comparator_vout_a = value;
        end else if (name == "i_comparator_vdd_a") begin
            i_comparator_vdd_a = value;
        end else if (name == "i_ctrl_closed_a") begin
            i_ctrl_closed_a = value;
        end else if (name == "q_ctrl_open_c") begin
            q_ctrl_open_c = value;
        end else if (name == "q_dec_c") begin
            q_dec_c = value;
        end else if (name == "c_pump_f") begin
            c_pump_f = value;
        end else if (name == "c_pump_vdd_f") begin
            c_pump_vdd_f = value;
        end else if (name == "g_reg_f") begin
            g_reg_f = value;
        end else if (name == "vopen_reg_v") begin
            vopen_reg_v = value;
        end else if (name == "ratio_reg") begin
            ratio_reg = value;
        end else if (name == "loss_reg_c") begin
            loss_reg_c = value;
        end else if (name == "g_boost_f") begin
            g_boost_f = value;
        end else if (name == "vopen_boost_v") begin
            vopen_boost_v = value;
        end else if (name == "ratio_boost") begin
            ratio_boost = value;
        end else if (name == "loss_boost_c") begin
            loss_boost_c = value;
        end else if (name == "i_pump_idle_a") begin
            i_pump_idle_a = value;
        end else if (name == "i_phases_idle_a") begin
            i_phases_idle_a = value;
        end else if (name == "i_pump_vout_a") begin
            i_pump_vout_a = value;
        end else if (name == "vgs_fixed_v") begin
            vgs_fixed_v = value;
        end else begin
            $fatal(1, "rb_model: unknown parameter %0s", name);
        end
    endtask

    // Read the parameter file named by +params=FILE
    initial begin : load
        string path;
        string name;
        real value;
        integer file;
        integer count;
        integer fields;
        vout = 0.0;
        vfb = 0.0;
        dec = 1'b0;
        rdy = 1'b0;
        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $fatal(1, "rb_model: cannot open the parameter file %0s", path);
            end
            count = 0;
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s %f\n", name, value);
                if (fields == 2) begin
                    set_parameter(name, value);
                    count = count + 1;
                end else if (fields > 0 || !$feof(file)) begin
                    $fatal(1, "rb_model: %0s: line %0d is not a name and a number", path, count + 1);
                end
            end
            $fclose(file);
            if (count == 0) begin
                $fatal(1, "rb_model: %0s holds no parameter", path);
            end
            $display("rb_model: %0d parameters from %0s", count, path);
        end
        if (c_out_f + c_pump_f <= 0.0 || g_reg_f <= 0.0 || g_boost_f <= 0.0 || follower_gain <= 0.0) begin
            $fatal(1, "rb_model: a capacitance or gain is not positive");
        end
    end

    // Charge into vout of one slice edge
    function automatic real slice_charge(input real g, input real v_open, input real v);
        slice_charge = g * (v_open - v);
        if (slice_charge < 0.0) begin
            slice_charge = 0.0;
        end
    endfunction

    // Draw charge from vdd
    task automatic draw(input real charge);
        supply_charge_c = supply_charge_c + charge;
        supply_energy_j = supply_energy_j + vdd * charge;
    endtask

    // Move vout by one pump edge of a slice
    task automatic pump_edge(input real g, input real v_open, input real ratio, input real loss);
        real charge;
        charge = slice_charge(g, v_open, vout);
        if (!hold) begin
            vout = vout + charge / (c_out_f + c_pump_f);
        end
        draw(ratio * charge + loss);
    endtask

    // Integrate the reservoir: load and overheads from vout, overheads from vdd
    always #(step_ns) begin
        real step_s;
        real fall;
        step_s = step_ns * 1.0e-9;
        if (hold) begin
            vout = hold_v;
        end else begin
            fall = (iload + i_replica_a + i_comparator_vout_a - i_pump_vout_a) * step_s / (c_out_f + c_pump_f);
            if (fall > vout) begin
                fall = vout;
            end
            vout = vout - fall;
            if (fall > 0.0) begin
                draw(c_pump_vdd_f * fall);
            end
        end
        draw((i_comparator_vdd_a + i_ctrl_closed_a + i_pump_idle_a + i_phases_idle_a) * step_s);
    end

    // Follow vout with the replica, and detect ready
    always @* begin
        vgs_used = vgs_fixed_v > 0.0 ? vgs_fixed_v : vgs_v;
        vfb = vrst + follower_gain * (vout - vrst - vgs_used);
        if (vfb < 0.0) begin
            vfb = 0.0;
        end
        rdy = vout >= rdy_on_v;
    end

    // Decide on the falling clock edge, after the comparator's delay
    always @(negedge clk) begin
        dec <= #(delay_s * 1.0e9) (vrst - vfb > offset_v);
    end

    // Pump on each toggle of a slice
    always @(sr) begin
        if ((sr === 1'b0 || sr === 1'b1) && sr_last === !sr) begin
            pump_edge(g_reg_f, vopen_reg_v, ratio_reg, loss_reg_c);
        end
        sr_last = sr;
    end

    always @(sb) begin
        if ((sb === 1'b0 || sb === 1'b1) && sb_last === !sb) begin
            pump_edge(g_boost_f, vopen_boost_v, ratio_boost, loss_boost_c);
        end
        sb_last = sb;
    end

    // Switch the controller's logic and the comparator's down-shifter on a rising dec
    always @(posedge dec) begin
        draw(q_dec_c);
    end

    // Clock the controller's flip-flops while its gate is open
    always @(posedge ctrl.gated_clock) begin
        draw(q_ctrl_open_c);
    end

endmodule
