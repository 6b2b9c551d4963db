// Appian-Stack complex-envelope model
//
// Each evaluation takes the source's envelope (open-circuit peak volts and phase) and gives the
// envelope at the 50 ohm load with the current from each rail. The driver and the stack are two
// saturating stages in cascade, each a Rapp law with a class-AB gain expansion ahead of it, and
// the stack's saturated output follows the stack rail through its knee. Every number comes from
// parameter files fitted to block simulations at one corner, PARAM_FILE for the full range and
// LOW_PARAM_FILE for the reduced range that low selects. Enable low or a rail still below its
// range gives no output and only leakage, and an input that the fit cannot answer stops the run.

`timescale 1ns / 1ps

module appian_pa #(
    parameter PARAM_FILE = "appian_pa.params",
    parameter LOW_PARAM_FILE = "appian_pa_low.params",
    parameter real TEMP_C = 27.0
) (
    input wire enable,
    input wire low,
    input real src_amp,
    input real src_phase,
    input real vdd,
    input real vddl,
    output real out_amp,
    output real out_phase,
    output real idd,
    output real iddl
);

    localparam real PI = 3.14159265358979;
    localparam integer COUNT = 37;

    // fitted ranges
    localparam real VDD_LOW = 1.62;
    localparam real VDD_HIGH = 1.98;
    localparam real VDDL_LOW = 1.08;
    localparam real VDDL_HIGH = 1.32;
    localparam real DRIVE_HIGH = 0.8434;  // +2.5 dBm available, the strongest driver step

    // A rail this close outside its range still runs, so that ripple or rounding in a chip's
    // simulation neither turns the amplifier off nor stops the run. Further over the top the
    // devices are past their rating, so the run stops there.
    localparam real RAIL_MARGIN = 0.02;

    // parameter files, the full range's in set 0 and the reduced range's in set 1
    string names[COUNT] = '{
        "temp_c", "vdd_fit", "vddl_fit", "low",
        "mirror_ratio_a", "mirror_copy_a", "mirror_ratio_b", "mirror_copy_b", "bench_current",
        "gain_db", "phase_deg",
        "drv_expand", "drv_expand_v", "drv_sat_v", "drv_smooth", "drv_pm_deg", "drv_pm_v",
        "stk_gain", "stk_expand", "stk_expand_v", "stk_out_per_v", "stk_knee_v", "stk_smooth",
        "stk_pm_deg", "stk_pm_v",
        "stk_bias_factor", "idd_ladder", "idd_per_out", "idd_per_out_sq", "idd_per_clip",
        "iddl_q", "iddl_per_g1", "iddl_per_g1_sq",
        "pd_idd", "pd_iddl", "pd_iddl_driven", "pd_drive_v"
    };
    real values[2][COUNT];
    bit seen[2][COUNT];
    bit given[2];
    bit loaded;
    bit reduced;

    // a value of the set in use
    function automatic real p(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return values[reduced][i];
        $fatal(1, "appian_pa: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic load(input int set, input string path);
        integer fd, got, line;
        string name;
        real value;
        bit known;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "appian_pa: cannot open %s", path);
        line = 0;
        while (!$feof(fd)) begin
            line++;
            got = $fscanf(fd, " %s %f\n", name, value);
            if (got == -1) break;
            if (got != 2) $fatal(1, "appian_pa: %s line %0d is not 'name value'", path, line);
            known = 0;
            for (int i = 0; i < COUNT; i++)
                if (names[i] == name) begin
                    if (seen[set][i]) $fatal(1, "appian_pa: %s gives %s twice", path, name);
                    values[set][i] = value;
                    seen[set][i] = 1;
                    known = 1;
                end
            if (!known) $fatal(1, "appian_pa: %s line %0d names an unknown parameter %s", path, line, name);
        end
        $fclose(fd);
        for (int i = 0; i < COUNT; i++)
            if (!seen[set][i]) $fatal(1, "appian_pa: %s lacks %s", path, names[i]);

        // A file given for the other range would pass every other check, so each file says which
        // range it was fitted in.
        reduced = set;
        if (p("low") != set)
            $fatal(1, "appian_pa: %s was fitted with low = %0g but is given for low = %0d", path, p("low"), set);

        // one corner a file, so the temperature must be the fit's own
        if (!(TEMP_C >= p("temp_c") - 1.0 && TEMP_C <= p("temp_c") + 1.0))
            $fatal(1, "appian_pa: TEMP_C = %0.1f C is outside %0.1f to %0.1f C, as %s was fitted at %0.1f C",
                   TEMP_C, p("temp_c") - 1.0, p("temp_c") + 1.0, path, p("temp_c"));
        given[set] = 1;
    endtask

    // A testbench of one range alone may name the other range's file "none". Selecting that
    // range then stops the run.
    initial begin
        if (PARAM_FILE != "none") load(0, PARAM_FILE);
        if (LOW_PARAM_FILE != "none") load(1, LOW_PARAM_FILE);
        if (!given[0] && !given[1]) $fatal(1, "appian_pa: both parameter files are none");

        // The first inputs may come in before the files at time 0. A nonblocking write wakes the
        // evaluation once both are in.
        loaded <= 1'b1;
    end

    // expansion then saturation, on a stage's linear output u
    function automatic real stage(input real u, input real expand, input real expand_v,
                                  input real sat_v, input real smooth);
        real ratio, driven;
        ratio = (u / expand_v) ** 2;
        driven = u * (1.0 + expand * ratio / (1.0 + ratio));
        return driven / (1.0 + (driven / sat_v) ** (2.0 * smooth)) ** (1.0 / (2.0 * smooth));
    endfunction

    function automatic real expanded(input real u, input real expand, input real expand_v);
        real ratio;
        ratio = (u / expand_v) ** 2;
        return u * (1.0 + expand * ratio / (1.0 + ratio));
    endfunction

    function automatic real phase_shift(input real u, input real shift_deg, input real level_v);
        real ratio;
        ratio = (u / level_v) ** 2;
        return shift_deg * PI / 180.0 * ratio / (1.0 + ratio);
    endfunction

    // small-signal voltage gain from the source's open-circuit amplitude to the load: sqrt(G) / 2
    function automatic real drv_gain();
        return 10.0 ** (p("gain_db") / 20.0) / 2.0 / p("stk_gain");
    endfunction

    function automatic real stk_sat(input real rail);
        real headroom;
        headroom = rail - p("stk_knee_v");
        return p("stk_out_per_v") * (headroom > 1e-3 ? headroom : 1e-3);
    endfunction

    real amplitude, phase, u_drv, g1, u_stk, clip, ratio, idle;

    always @* if (loaded) begin
        // inputs outside the fit
        // Each range is tested negated so that a NaN fails it too.
        if (!(vdd >= 0.0 && vdd <= VDD_HIGH + RAIL_MARGIN))
            $fatal(1, "appian_pa: vdd = %0.3f V is outside 0 to %0.2f V (fitted %0.2f to %0.2f V)",
                   vdd, VDD_HIGH + RAIL_MARGIN, VDD_LOW, VDD_HIGH);
        if (!(vddl >= 0.0 && vddl <= VDDL_HIGH + RAIL_MARGIN))
            $fatal(1, "appian_pa: vddl = %0.3f V is outside 0 to %0.2f V (fitted %0.2f to %0.2f V)",
                   vddl, VDDL_HIGH + RAIL_MARGIN, VDDL_LOW, VDDL_HIGH);
        if (!(src_amp >= -DRIVE_HIGH && src_amp <= DRIVE_HIGH))
            $fatal(1, "appian_pa: src_amp = %0.4f V is outside -%0.4f to %0.4f V (fitted up to +2.5 dBm available)",
                   src_amp, DRIVE_HIGH, DRIVE_HIGH);
        if (!(src_phase - src_phase == 0.0))
            $fatal(1, "appian_pa: src_phase = %0.3f rad is not a finite angle", src_phase);

        // range
        // The circuit takes a few hundred ns to change range (pa_bias's low filter), and the model
        // changes at once. In power-down an unknown low draws the full range's leakage.
        if (enable === 1'b1 && low !== 1'b0 && low !== 1'b1)
            $fatal(1, "appian_pa: low is %b while enabled", low);
        reduced = low === 1'b1;
        if (!given[reduced])
            $fatal(1, "appian_pa: low = %b selects the %0s range, whose parameter file is none",
                   low, reduced ? "reduced" : "full");

        // a negative amplitude is its magnitude half a turn on
        amplitude = src_amp < 0.0 ? -src_amp : src_amp;
        phase = src_amp < 0.0 ? src_phase + PI : src_phase;

        if (enable !== 1'b1 || vdd < VDD_LOW - RAIL_MARGIN || vddl < VDDL_LOW - RAIL_MARGIN) begin
            // power-down or ramp, leakage in proportion to each rail
            out_amp = 0.0;
            out_phase = 0.0;
            ratio = amplitude / p("pd_drive_v");
            idd = p("pd_idd") * vdd / p("vdd_fit");
            iddl = (p("pd_iddl") + (p("pd_iddl_driven") - p("pd_iddl")) * ratio * ratio) * vddl / p("vddl_fit");
        end else begin
            // driver onto g1
            u_drv = drv_gain() * amplitude;
            g1 = stage(u_drv, p("drv_expand"), p("drv_expand_v"), p("drv_sat_v"), p("drv_smooth"));

            // stack onto the load
            u_stk = p("stk_gain") * g1;
            out_amp = stage(u_stk, p("stk_expand"), p("stk_expand_v"), stk_sat(vdd), p("stk_smooth"));
            out_phase = phase + p("phase_deg") * PI / 180.0
                        + phase_shift(u_drv, p("drv_pm_deg"), p("drv_pm_v"))
                        + phase_shift(u_stk, p("stk_pm_deg"), p("stk_pm_v"));

            // rail currents
            // The stack idles at the design's mirror ratios, whatever the transistors do, and
            // segment B is held off in the reduced range.
            idle = p("mirror_ratio_a") * p("mirror_copy_a");
            if (!reduced) idle = idle + p("mirror_ratio_b") * p("mirror_copy_b");
            clip = expanded(u_stk, p("stk_expand"), p("stk_expand_v")) - out_amp;
            idd = idle * p("bench_current") * p("stk_bias_factor")
                  + p("idd_ladder") * vdd / p("vdd_fit")
                  + p("idd_per_out") * out_amp + p("idd_per_out_sq") * out_amp * out_amp
                  + p("idd_per_clip") * clip;
            iddl = p("iddl_q") + p("iddl_per_g1") * g1 + p("iddl_per_g1_sq") * g1 * g1;
        end
    end

endmodule
