// Appian-Stack complex-envelope model
//
// Each evaluation takes the source's envelope (open-circuit peak volts and phase) and gives the
// envelope at the 50 ohm load with the current from each rail. The driver and the stack are two
// saturating stages in cascade, each a Rapp law with a class-AB gain expansion ahead of it, and
// the stack's saturated output follows the stack rail through its knee. Every number comes from a
// parameter file fitted to block simulations at one corner; enable low gives no output at all.

`timescale 1ns / 1ps

module appian_pa #(
    parameter PARAM_FILE = "appian_pa.params",
    parameter real TEMP_C = 27.0
) (
    input wire enable,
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
    localparam integer COUNT = 34;

    // parameter file
    string names[COUNT] = '{
        "temp_c", "vdd_fit", "vddl_fit",
        "mirror_ratio", "mirror_copy", "bench_current",
        "gain_db", "phase_deg",
        "drv_expand", "drv_expand_v", "drv_sat_v", "drv_smooth", "drv_pm_deg", "drv_pm_v",
        "stk_gain", "stk_expand", "stk_expand_v", "stk_out_per_v", "stk_knee_v", "stk_smooth",
        "stk_pm_deg", "stk_pm_v",
        "stk_bias_factor", "idd_ladder", "idd_per_out", "idd_per_out_sq", "idd_per_clip",
        "iddl_q", "iddl_per_g1", "iddl_per_g1_sq",
        "pd_idd", "pd_iddl", "pd_iddl_driven", "pd_drive_v"
    };
    real values[COUNT];
    bit seen[COUNT];

    function automatic real p(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return values[i];
        $fatal(1, "appian_pa: no parameter %s", name);
        return 0.0;
    endfunction

    initial begin
        integer fd, got, line;
        string name;
        real value;
        bit known;

        fd = $fopen(PARAM_FILE, "r");
        if (fd == 0) $fatal(1, "appian_pa: cannot open %s", PARAM_FILE);
        line = 0;
        while (!$feof(fd)) begin
            line++;
            got = $fscanf(fd, " %s %f\n", name, value);
            if (got == -1) break;
            if (got != 2) $fatal(1, "appian_pa: %s line %0d is not 'name value'", PARAM_FILE, line);
            known = 0;
            for (int i = 0; i < COUNT; i++)
                if (names[i] == name) begin
                    if (seen[i]) $fatal(1, "appian_pa: %s gives %s twice", PARAM_FILE, name);
                    values[i] = value;
                    seen[i] = 1;
                    known = 1;
                end
            if (!known) $fatal(1, "appian_pa: %s line %0d names an unknown parameter %s", PARAM_FILE, line, name);
        end
        $fclose(fd);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "appian_pa: %s lacks %s", PARAM_FILE, names[i]);

        // one corner a file, so the temperature must be the fit's own
        if (TEMP_C < p("temp_c") - 1.0 || TEMP_C > p("temp_c") + 1.0)
            $fatal(1, "appian_pa: %s was fitted at %0.1f C, not %0.1f C", PARAM_FILE, p("temp_c"), TEMP_C);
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

    real u_drv, g1, u_stk, clip, ratio;

    always @* begin
        if (enable !== 1'b1) begin
            out_amp = 0.0;
            out_phase = 0.0;
            ratio = src_amp / p("pd_drive_v");
            idd = p("pd_idd") * vdd / p("vdd_fit");
            iddl = p("pd_iddl") + (p("pd_iddl_driven") - p("pd_iddl")) * ratio * ratio;
        end else begin
            // driver onto g1
            u_drv = drv_gain() * src_amp;
            g1 = stage(u_drv, p("drv_expand"), p("drv_expand_v"), p("drv_sat_v"), p("drv_smooth"));

            // stack onto the load
            u_stk = p("stk_gain") * g1;
            out_amp = stage(u_stk, p("stk_expand"), p("stk_expand_v"), stk_sat(vdd), p("stk_smooth"));
            out_phase = src_phase + p("phase_deg") * PI / 180.0
                        + phase_shift(u_drv, p("drv_pm_deg"), p("drv_pm_v"))
                        + phase_shift(u_stk, p("stk_pm_deg"), p("stk_pm_v"));

            // rail currents
            // The stack idles at the design's mirror ratio, whatever the transistors do.
            clip = expanded(u_stk, p("stk_expand"), p("stk_expand_v")) - out_amp;
            idd = p("mirror_ratio") * p("mirror_copy") * p("bench_current") * p("stk_bias_factor")
                  + p("idd_ladder") * vdd / p("vdd_fit")
                  + p("idd_per_out") * out_amp + p("idd_per_out_sq") * out_amp * out_amp
                  + p("idd_per_clip") * clip;
            iddl = p("iddl_q") + p("iddl_per_g1") * g1 + p("iddl_per_g1_sq") * g1 * g1;
        end
    end

endmodule
