// Drives the model in one range through a list of available input levels and prints one line a
// level: level dBm, load dBm, output phase in degrees, idd and iddl in amperes.

`timescale 1ns / 1ps

module appian_pa_sweep #(
    parameter PARAM_FILE = "appian_pa.params",
    parameter LOW_PARAM_FILE = "appian_pa_low.params",
    parameter bit LOW = 1'b0,
    parameter LEVEL_FILE = "levels.txt",
    parameter real TEMP_C = 27.0,
    parameter real VDD = 1.8,
    parameter real VDDL = 1.2
);

    real src_amp, src_phase, vdd, vddl, out_amp, out_phase, idd, iddl;
    reg enable, low;

    appian_pa #(.PARAM_FILE(PARAM_FILE), .LOW_PARAM_FILE(LOW_PARAM_FILE), .TEMP_C(TEMP_C)) dut (
        .enable(enable), .low(low), .src_amp(src_amp), .src_phase(src_phase), .vdd(vdd), .vddl(vddl),
        .out_amp(out_amp), .out_phase(out_phase), .idd(idd), .iddl(iddl)
    );

    initial begin
        integer fd, got, line;
        real level;

        enable = 1'b1;
        low = LOW;
        src_phase = 0.0;
        vdd = VDD;
        vddl = VDDL;
        src_amp = 0.0;
        #1;

        fd = $fopen(LEVEL_FILE, "r");
        if (fd == 0) $fatal(1, "appian_pa_sweep: cannot open %s", LEVEL_FILE);
        line = 0;
        while (!$feof(fd)) begin
            line++;
            got = $fscanf(fd, " %f\n", level);
            if (got == -1) break;
            if (got != 1) $fatal(1, "appian_pa_sweep: %s line %0d is no level", LEVEL_FILE, line);

            // open-circuit peak volts of a 50 ohm source with this available power
            src_amp = $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (level / 10.0));
            #1;
            $display("step %0.6f %0.6f %0.6f %0.9e %0.9e", level,
                     10.0 * $log10(out_amp * out_amp / 100.0 / 1e-3),
                     out_phase * 180.0 / 3.14159265358979, idd, iddl);
        end
        $fclose(fd);
        $finish;
    end

endmodule
