// Known answers of the model: small-signal gain, its own P1dB, enable, and efficiency against rail.
// Prints one "check NAME pass|fail value" line a check; test_model.py reads them.

`timescale 1ns / 1ps

module model_tb #(
    parameter PARAM_FILE = "model_known.params",
    parameter real EXPECT_P1DB_DBM = 0.0,
    parameter bit CHECK_P1DB_VALUE = 1'b0,
    parameter real TEMP_C = 27.0
);

    real src_amp, src_phase, vdd, vddl, out_amp, out_phase, idd, iddl;
    reg enable;

    appian_pa #(.PARAM_FILE(PARAM_FILE), .TEMP_C(TEMP_C)) dut (
        .enable(enable), .src_amp(src_amp), .src_phase(src_phase), .vdd(vdd), .vddl(vddl),
        .out_amp(out_amp), .out_phase(out_phase), .idd(idd), .iddl(iddl)
    );

    real gain_param;

    task automatic report(input string name, input bit ok, input real value);
        $display("check %s %s %0.6f", name, ok ? "pass" : "fail", value);
    endtask

    // transducer gain in dB at this open-circuit source amplitude
    task automatic gain_at(input real amplitude, output real gain);
        src_amp = amplitude;
        #1;
        gain = 20.0 * $log10(out_amp / amplitude) + 20.0 * $log10(2.0);
    endtask

    task automatic drive_for(input real wanted, output real amplitude);
        real low, high;
        low = 1e-4;
        high = 10.0;
        for (int i = 0; i < 80; i++) begin
            src_amp = (low + high) / 2.0;
            #1;
            if (out_amp < wanted) low = src_amp; else high = src_amp;
        end
        amplitude = (low + high) / 2.0;
    endtask

    initial begin
        real gain, amplitude, step, low, high, p1db, efficiency[3], rails[3];
        integer fd, got;
        string name;
        real value;
        bit all_off;

        enable = 1'b1;
        src_phase = 0.0;
        vdd = 1.8;
        vddl = 1.2;
        src_amp = 1e-4;
        #1;

        // the file's gain, read again here
        fd = $fopen(PARAM_FILE, "r");
        while (!$feof(fd)) begin
            got = $fscanf(fd, " %s %f\n", name, value);
            if (got == 2 && name == "gain_db") gain_param = value;
        end
        $fclose(fd);

        // small drive
        gain_at(1e-4, gain);
        report("small_signal_gain", gain > gain_param - 0.001 && gain < gain_param + 0.001, gain);

        // first drive where the gain falls 1 dB under its small-signal value, then bisect
        amplitude = 1e-3;
        step = 10.0 ** (0.01 / 20.0);
        gain_at(amplitude, gain);
        while (gain > gain_param - 1.0 && amplitude < 100.0) begin
            amplitude = amplitude * step;
            gain_at(amplitude, gain);
        end
        low = amplitude / step;
        high = amplitude;
        for (int i = 0; i < 60; i++) begin
            gain_at((low + high) / 2.0, gain);
            if (gain > gain_param - 1.0) low = (low + high) / 2.0; else high = (low + high) / 2.0;
        end
        gain_at((low + high) / 2.0, gain);
        p1db = 10.0 * $log10(out_amp * out_amp / 100.0 / 1e-3);
        report("gain_at_p1db", gain > gain_param - 1.001 && gain < gain_param - 0.999, gain_param - gain);
        if (CHECK_P1DB_VALUE)
            report("p1db_value", p1db > EXPECT_P1DB_DBM - 0.01 && p1db < EXPECT_P1DB_DBM + 0.01, p1db);

        // power-down
        enable = 1'b0;
        all_off = 1'b1;
        for (int i = 0; i < 6; i++) begin
            src_amp = 0.01 * 4.0 ** i;
            #1;
            if (out_amp != 0.0) all_off = 1'b0;
        end
        report("disabled_output_zero", all_off, out_amp);
        enable = 1'b1;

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

        $finish;
    end

endmodule
