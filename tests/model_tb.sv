// Known answers of the model in both ranges, one "check NAME pass|fail value" line a check, or one
// probe input.

`timescale 1ns / 1ps

module model_tb #(
    parameter PARAM_FILE = "model_known.params",
    parameter LOW_PARAM_FILE = "model_known_low.params",
    parameter real EXPECT_P1DB_DBM = 0.0,
    parameter real EXPECT_LOW_P1DB_DBM = 0.0,
    parameter bit CHECK_P1DB_VALUE = 1'b0,
    parameter real TEMP_C = 27.0,
    parameter PROBE_INPUT = "none",
    parameter PROBE_VALUE = "0"
);

    localparam real PI = 3.14159265358979;
    localparam real DRIVE_HIGH = 0.8434;

    real src_amp, src_phase, vdd, vddl, out_amp, out_phase, idd, iddl;
    reg enable, low;

    appian_pa #(.PARAM_FILE(PARAM_FILE), .LOW_PARAM_FILE(LOW_PARAM_FILE), .TEMP_C(TEMP_C)) dut (
        .enable(enable), .low(low), .src_amp(src_amp), .src_phase(src_phase), .vdd(vdd), .vddl(vddl),
        .out_amp(out_amp), .out_phase(out_phase), .idd(idd), .iddl(iddl)
    );

    real gain_param, vdd_fit, vddl_fit, pd_idd, pd_iddl, pd_iddl_driven, pd_drive_v;

    task automatic report(input string name, input bit ok, input real value);
        $display("check %s %s %0.6g", name, ok ? "pass" : "fail", value);
    endtask

    function automatic real file_value(input string wanted, input string path = PARAM_FILE);
        integer fd, got;
        string name;
        real value;
        bit found;

        fd = $fopen(path, "r");
        while (!$feof(fd)) begin
            got = $fscanf(fd, " %s %f\n", name, value);
            if (got == 2 && name == wanted) begin
                found = 1;
                break;
            end
        end
        $fclose(fd);
        if (!found) $fatal(1, "model_tb: %s lacks %s", path, wanted);
        return value;
    endfunction

    function automatic bit finite(input real x);
        return x - x == 0.0;
    endfunction

    function automatic bit near(input real value, input real expected, input real tolerance);
        return value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    // power-down currents of the datasheet, in proportion to each rail
    function automatic real leak_idd(input real rail);
        return pd_idd * rail / vdd_fit;
    endfunction

    function automatic real leak_iddl(input real rail, input real amplitude);
        real ratio;
        ratio = amplitude / pd_drive_v;
        return (pd_iddl + (pd_iddl_driven - pd_iddl) * ratio * ratio) * rail / vddl_fit;
    endfunction

    // transducer gain in dB at this open-circuit source amplitude
    task automatic gain_at(input real amplitude, output real gain);
        src_amp = amplitude;
        #1;
        gain = 20.0 * $log10(out_amp / amplitude) + 20.0 * $log10(2.0);
    endtask

    // the output at 1 dB compression in dBm, searched up from 1 mV and then bisected
    task automatic compression(input real gain_param, output real p1db, output real drop);
        real gain, amplitude, step, low_drive, high_drive;
        amplitude = 1e-3;
        step = 10.0 ** (0.01 / 20.0);
        gain_at(amplitude, gain);
        while (gain > gain_param - 1.0 && amplitude * step < DRIVE_HIGH) begin
            amplitude = amplitude * step;
            gain_at(amplitude, gain);
        end
        low_drive = amplitude / step;
        high_drive = amplitude;
        for (int i = 0; i < 60; i++) begin
            gain_at((low_drive + high_drive) / 2.0, gain);
            if (gain > gain_param - 1.0) low_drive = (low_drive + high_drive) / 2.0;
            else high_drive = (low_drive + high_drive) / 2.0;
        end
        gain_at((low_drive + high_drive) / 2.0, gain);
        p1db = 10.0 * $log10(out_amp * out_amp / 100.0 / 1e-3);
        drop = gain_param - gain;
    endtask

    // stack idle current of the design at zero drive, from a file's own values
    function automatic real idle_idd(input string path, input bit segment_b);
        real ratio;
        ratio = file_value("mirror_ratio_a", path) * file_value("mirror_copy_a", path);
        if (segment_b) ratio = ratio + file_value("mirror_ratio_b", path) * file_value("mirror_copy_b", path);
        return ratio * file_value("bench_current", path) * file_value("stk_bias_factor", path)
               + file_value("idd_ladder", path) * vdd / file_value("vdd_fit", path);
    endfunction

    task automatic drive_for(input real wanted, output real amplitude);
        real low_drive, high_drive;
        low_drive = 1e-4;
        high_drive = DRIVE_HIGH;
        for (int i = 0; i < 80; i++) begin
            src_amp = (low_drive + high_drive) / 2.0;
            #1;
            if (out_amp < wanted) low_drive = src_amp; else high_drive = src_amp;
        end
        amplitude = (low_drive + high_drive) / 2.0;
    endtask

    // small-signal gain, compression and power-down in the range that low selects now
    task automatic range_checks(input string prefix, input real range_gain, input real expect_p1db);
        real gain, p1db, drop;
        bit all_off;
        gain_at(1e-4, gain);
        report({prefix, "small_signal_gain"}, gain > range_gain - 0.001 && gain < range_gain + 0.001, gain);
        compression(range_gain, p1db, drop);
        report({prefix, "gain_at_p1db"}, drop > 0.999 && drop < 1.001, drop);
        if (CHECK_P1DB_VALUE)
            report({prefix, "p1db_value"}, p1db > expect_p1db - 0.01 && p1db < expect_p1db + 0.01, p1db);

        enable = 1'b0;
        all_off = 1'b1;
        for (int i = 0; i < 7; i++) begin
            src_amp = 0.01 * 2.0 ** i;
            #1;
            if (out_amp != 0.0) all_off = 1'b0;
        end
        report({prefix, "disabled_output_zero"}, all_off, out_amp);
        enable = 1'b1;
    endtask

    task automatic set_rails(input real stack, input real driver);
        vdd = stack;
        vddl = driver;
        #1;
    endtask

    // one input set at or past the edge of its range
    task automatic probe();
        string input_name, text;
        real value, zero;

        input_name = PROBE_INPUT;
        text = PROBE_VALUE;
        zero = 0.0;
        if (text == "nan") value = zero / zero;
        else if (text == "inf") value = 1.0 / zero;
        else if (text == "-inf") value = -1.0 / zero;
        else value = text.atoreal();

        $display("probe ready %0.6g", out_amp);
        if (input_name == "vdd") vdd = value;
        else if (input_name == "vddl") vddl = value;
        else if (input_name == "src_amp") src_amp = value;
        else if (input_name == "src_phase") src_phase = value;
        else if (input_name == "low") low = text == "x" ? 1'bx : text == "z" ? 1'bz : text == "1";
        else $fatal(1, "model_tb: no input %s to probe", input_name);
        #1;
        $display("probe passed %0.6g %0.6g %0.6g %0.6g", out_amp, out_phase, idd, iddl);
    endtask

    initial begin
        real gain, amplitude, p1db, drop, efficiency[3], rails[3], low_gain_param;
        real stack, driver, first_amp, first_phase, first_idd, first_iddl, turn, worst_turn, at_edge;
        integer bad_values, bad_off, bad_on, bad_amp, bad_current;
        string input_name;
        bit all_off, below;

        enable = 1'b1;
        low = 1'b0;
        src_phase = 0.0;
        vdd = 1.8;
        vddl = 1.2;
        src_amp = 1e-4;
        #1;

        input_name = PROBE_INPUT;
        if (input_name != "none") begin
            probe();
            $finish;
        end

        gain_param = file_value("gain_db");
        vdd_fit = file_value("vdd_fit");
        vddl_fit = file_value("vddl_fit");
        pd_idd = file_value("pd_idd");
        pd_iddl = file_value("pd_iddl");
        pd_iddl_driven = file_value("pd_iddl_driven");
        pd_drive_v = file_value("pd_drive_v");

        // small drive, compression and power-down
        range_checks("", gain_param, EXPECT_P1DB_DBM);

        // efficiency at one output below every rail's saturation
        rails[0] = 1.62;
        rails[1] = 1.8;
        rails[2] = 1.98;
        for (int i = 0; i < 3; i++) begin
            vdd = rails[i];
            drive_for(0.6, amplitude);
            src_amp = amplitude;
            #1;
            efficiency[i] = 100.0 * out_amp * out_amp / 100.0 / (vdd * idd);
            $display("efficiency %0.2f V %0.4f %%", vdd, efficiency[i]);
        end
        report("efficiency_falls_with_rail", efficiency[0] > efficiency[1] && efficiency[1] > efficiency[2],
               efficiency[0] - efficiency[2]);

        // zero supply, enabled and driven
        src_amp = 0.1;
        set_rails(0.0, vddl_fit);
        report("zero_vdd_output_zero", out_amp == 0.0 && out_phase == 0.0, out_amp);
        report("zero_vdd_idd_zero", idd == 0.0, idd);
        report("zero_vdd_iddl_leakage", near(iddl, leak_iddl(vddl_fit, 0.1), 1e-15), iddl);
        set_rails(vdd_fit, 0.0);
        report("zero_vddl_output_zero", out_amp == 0.0 && out_phase == 0.0, out_amp);
        report("zero_vddl_idd_leakage", near(idd, pd_idd, 1e-15), idd);
        report("zero_vddl_iddl_zero", iddl == 0.0, iddl);
        set_rails(0.0, 0.0);
        report("zero_rails_all_zero", out_amp == 0.0 && idd == 0.0 && iddl == 0.0, idd + iddl);

        // half the fitted rails, undriven
        src_amp = 0.0;
        set_rails(vdd_fit / 2.0, vddl_fit / 2.0);
        report("half_rails_idd_leakage", out_amp == 0.0 && near(idd, pd_idd / 2.0, 1e-15), idd);
        report("half_rails_iddl_leakage", out_amp == 0.0 && near(iddl, pd_iddl / 2.0, 1e-15), iddl);

        // rails ramped from 0 in 10 mV steps, each alone and then together
        src_amp = 0.1;
        bad_values = 0;
        bad_off = 0;
        bad_on = 0;
        for (int ramp = 0; ramp < 3; ramp++)
            for (int i = 0; i <= 198; i++) begin
                stack = ramp == 1 ? 1.8 : 0.01 * i;
                driver = ramp == 0 ? 1.2 : ramp == 1 ? 0.01 * i * 1.32 / 1.98 : stack * 2.0 / 3.0;
                set_rails(stack, driver);
                if (!(finite(out_amp) && finite(out_phase) && finite(idd) && finite(iddl))
                    || out_amp < 0.0 || idd < 0.0 || iddl < 0.0)
                    bad_values++;
                below = stack < 1.6 || driver < 1.06;
                if (below && !(out_amp == 0.0 && near(idd, leak_idd(stack), 1e-15)
                               && near(iddl, leak_iddl(driver, 0.1), 1e-15)))
                    bad_off++;
                if (!below && !(out_amp > 0.0 && idd > leak_idd(stack)))
                    bad_on++;
            end
        report("ramp_finite_non_negative", bad_values == 0, bad_values);
        report("ramp_leakage_below_range", bad_off == 0, bad_off);
        report("ramp_output_in_range", bad_on == 0, bad_on);

        // a negative amplitude against its magnitude, small, compressed and strongest drive
        set_rails(1.8, 1.2);
        bad_amp = 0;
        bad_current = 0;
        worst_turn = 0.0;
        for (int i = 0; i < 3; i++) begin
            amplitude = i == 0 ? 0.02 : i == 1 ? 0.3 : DRIVE_HIGH;
            src_phase = 0.4;
            src_amp = amplitude;
            #1;
            first_amp = out_amp;
            first_phase = out_phase;
            first_idd = idd;
            first_iddl = iddl;
            src_amp = -amplitude;
            #1;
            if (out_amp != first_amp || !(out_amp > 0.0)) bad_amp++;
            if (idd != first_idd || iddl != first_iddl) bad_current++;
            turn = out_phase - first_phase - PI;
            if (turn < 0.0) turn = -turn;
            if (!(turn <= worst_turn)) worst_turn = turn;
        end
        src_phase = 0.0;
        report("negative_drive_amplitude", bad_amp == 0, bad_amp);
        report("negative_drive_phase_half_turn", worst_turn <= 1e-9, worst_turn);
        report("negative_drive_currents", bad_current == 0, bad_current);

        // in power-down the drive's sign changes nothing either
        enable = 1'b0;
        src_amp = 0.3;
        #1;
        first_iddl = iddl;
        src_amp = -0.3;
        #1;
        report("negative_drive_powerdown", out_amp == 0.0 && iddl == first_iddl && near(iddl, leak_iddl(1.2, 0.3), 1e-15),
               iddl);
        enable = 1'b1;

        // rails within 20 mV outside their range still run, the stack's saturation following vdd
        src_amp = 0.5;
        set_rails(1.98, 1.2);
        at_edge = out_amp;
        set_rails(1.99, 1.33);
        report("rail_margin_runs_high", finite(out_amp) && out_amp > at_edge, out_amp - at_edge);
        set_rails(1.62, 1.2);
        at_edge = out_amp;
        set_rails(1.61, 1.07);
        report("rail_margin_runs_low", out_amp > 0.0 && out_amp < at_edge, at_edge - out_amp);

        // reduced range, its own gain, compression and idle current
        set_rails(1.8, 1.2);
        src_phase = 0.0;
        low_gain_param = file_value("gain_db", LOW_PARAM_FILE);
        src_amp = 0.0;
        #1;
        report("idle_current_full", near(idd, idle_idd(PARAM_FILE, 1'b1), 1e-12), idd);
        low = 1'b1;
        #1;
        report("idle_current_low", near(idd, idle_idd(LOW_PARAM_FILE, 1'b0), 1e-12), idd);
        range_checks("low_", low_gain_param, EXPECT_LOW_P1DB_DBM);

        // and back to the full range's gain
        low = 1'b0;
        gain_at(1e-4, gain);
        report("full_gain_after_low", gain > gain_param - 0.001 && gain < gain_param + 0.001, gain);

        $finish;
    end

endmodule
