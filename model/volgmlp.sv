// ============================================================================
// volgmlp.sv -- real-number model of the volgmlp lowpass
// ============================================================================

module volgmlp #(
    parameter string PARAMETERS = "volgmlp.dat"
) (
    input  real        INP,
    input  real        INN,
    output real        OUTP,
    output real        OUTN,
    output real        AGND,
    /* verilator lint_off UNUSEDSIGNAL */
    input  real        IBIAS,
    input  real        VSS,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       RANGE,
    input  logic [5:0] TRIM,
    input  real        VDD
);
    timeunit      1ns;
    timeprecision 1fs;

    localparam real PI                 = 3.14159265358979;
    localparam real FC_NOMINAL [2]     = '{1.0e6, 250.0e3};
    localparam int  SAMPLES_PER_PERIOD = 256;

    // ------------------------------------------------------------------------
    // Corner parameters, per range, at the gm g_ref
    // ------------------------------------------------------------------------
    // Biquad k holds H(s) = (s^2 + 2 zeta wz s + wz^2) / (s^2 + wp s / Q + wp^2)
    // scaled to unity at DC; the real pole follows them.
    real g_ref        [2];
    real pole_hz      [2][2];
    real pole_q       [2][2];
    real zero_hz      [2][2];
    real zero_damping [2][2];
    real real_pole_hz [2];
    real gain         [2];
    real offset       [2];
    real common_offset;
    real gm [64];

    // ------------------------------------------------------------------------
    // Parameter file: lines of 'name index value'
    // ------------------------------------------------------------------------
    task automatic load(input string path);
        int    handle;
        int    count;
        int    index;
        int    found;
        int    expected;
        real   value;
        string name;
        found    = 0;
        expected = 64 + 2 * 12 + 1;
        clear();
        handle   = $fopen(path, "r");
        if (handle == 0) $fatal(1, "volgmlp: cannot read parameter file %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "volgmlp: %s holds a line that is not 'name index value'", path);
            if (value != value) $fatal(1, "volgmlp: %s gives %s %0d as NaN", path, name, index);
            if (name == "gm") begin
                if (index < 0 || index > 63) $fatal(1, "volgmlp: gm code %0d out of range", index);
                gm[index] = value;
            end else if (name == "common_offset") begin
                common_offset = value;
            end else begin
                if (index < 0 || index > 1) $fatal(1, "volgmlp: %s range %0d out of range", name, index);
                case (name)
                    "g_ref":          g_ref[index]           = value;
                    "pole_1_hz":      pole_hz[index][0]      = value;
                    "pole_1_q":       pole_q[index][0]       = value;
                    "zero_1_hz":      zero_hz[index][0]      = value;
                    "zero_1_damping": zero_damping[index][0] = value;
                    "pole_2_hz":      pole_hz[index][1]      = value;
                    "pole_2_q":       pole_q[index][1]       = value;
                    "zero_2_hz":      zero_hz[index][1]      = value;
                    "zero_2_damping": zero_damping[index][1] = value;
                    "real_pole_hz":   real_pole_hz[index]    = value;
                    "gain":           gain[index]            = value;
                    "offset":         offset[index]          = value;
                    default: $fatal(1, "volgmlp: %s names an unknown parameter %s", path, name);
                endcase
            end
            found = found + 1;
        end
        $fclose(handle);
        if (found != expected || !complete())
            $fatal(1, "volgmlp: %s holds %0d parameters, not the %0d distinct ones", path, found, expected);
    endtask

    // Every parameter starts as NaN, so one left unset shows
    localparam real UNSET = $bitstoreal(64'h7ff8_0000_0000_0000);

    function automatic void clear();
        common_offset = UNSET;
        foreach (gm[code]) gm[code] = UNSET;
        for (int r = 0; r < 2; r++) begin
            g_ref[r]        = UNSET;
            real_pole_hz[r] = UNSET;
            gain[r]         = UNSET;
            offset[r]       = UNSET;
            for (int k = 0; k < 2; k++) begin
                pole_hz[r][k]      = UNSET;
                pole_q[r][k]       = UNSET;
                zero_hz[r][k]      = UNSET;
                zero_damping[r][k] = UNSET;
            end
        end
    endfunction

    function automatic bit complete();
        real values [$];
        values.push_back(common_offset);
        foreach (gm[code]) values.push_back(gm[code]);
        for (int r = 0; r < 2; r++) begin
            values.push_back(g_ref[r]);
            values.push_back(real_pole_hz[r]);
            values.push_back(gain[r]);
            values.push_back(offset[r]);
            for (int k = 0; k < 2; k++) begin
                values.push_back(pole_hz[r][k]);
                values.push_back(pole_q[r][k]);
                values.push_back(zero_hz[r][k]);
                values.push_back(zero_damping[r][k]);
            end
        end
        foreach (values[i]) if (values[i] != values[i]) return 1'b0;
        return 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Trapezoidal steps of the sections
    // ------------------------------------------------------------------------
    // Biquad states in units of the input: z1' = wp z2, z2' = wp (u - z1 - z2 / Q)
    function automatic void biquad_step(inout real z1, inout real z2,
                                        input real u_old, input real u_new,
                                        input real wp, input real q, input real h);
        real k;
        real z2_new;
        k      = 0.5 * h * wp;
        z2_new = (z2 * (1.0 - k / q - k * k) + k * (u_old + u_new - 2.0 * z1))
                 / (1.0 + k / q + k * k);
        z1     = z1 + k * (z2 + z2_new);
        z2     = z2_new;
    endfunction

    function automatic real biquad_out(input real z1, input real z2, input real u,
                                       input real wp, input real q,
                                       input real wz, input real damping);
        real d;
        d = (wp / wz) * (wp / wz);
        return d * u + (1.0 - d) * z1 + d * (2.0 * damping * wz / wp - 1.0 / q) * z2;
    endfunction

    function automatic void pole_step(inout real y, input real u_old, input real u_new,
                                      input real wp, input real h);
        real k;
        k = 0.5 * h * wp;
        y = (y * (1.0 - k) + k * (u_old + u_new)) / (1.0 + k);
    endfunction

    // ------------------------------------------------------------------------
    // Filter
    // ------------------------------------------------------------------------
    real input_old;
    real stage_old [2];
    real state_1   [2];
    real state_2   [2];
    real stage     [2];
    real last;
    real scale;
    real h;
    real u;
    bit  range_index;

    // A plusarg names another corner's file without a new build
    string parameter_file;

    initial begin
        if (!$value$plusargs("volgmlp_parameters=%s", parameter_file)) parameter_file = PARAMETERS;
        load(parameter_file);
        input_old = 0.0;
        last      = 0.0;
        for (int k = 0; k < 2; k++) begin
            stage_old[k] = 0.0;
            state_1[k]   = 0.0;
            state_2[k]   = 0.0;
            stage[k]     = 0.0;
        end
    end

    // An unknown RANGE or TRIM gives NaN outputs in a four-state simulator.
    always begin
        range_index = (RANGE == 1'b1);
        h = 1.0 / (SAMPLES_PER_PERIOD * FC_NOMINAL[range_index]);
        #(h * 1.0e9);

        scale = gm[TRIM] / g_ref[range_index];
        u = INP - INN;
        for (int k = 0; k < 2; k++) begin
            biquad_step(state_1[k], state_2[k], k == 0 ? input_old : stage_old[k - 1],
                        k == 0 ? u : stage[k - 1],
                        2.0 * PI * pole_hz[range_index][k] * scale, pole_q[range_index][k], h);
            stage_old[k] = stage[k];
            stage[k] = biquad_out(state_1[k], state_2[k], k == 0 ? u : stage[k - 1],
                                  2.0 * PI * pole_hz[range_index][k] * scale, pole_q[range_index][k],
                                  2.0 * PI * zero_hz[range_index][k] * scale,
                                  zero_damping[range_index][k]);
        end
        pole_step(last, stage_old[1], stage[1], 2.0 * PI * real_pole_hz[range_index] * scale, h);
        input_old = u;

        AGND = 0.5 * VDD;
        if ($isunknown({RANGE, TRIM})) begin
            OUTP = UNSET;
            OUTN = OUTP;
        end else begin
            OUTP = AGND + common_offset + 0.5 * (gain[range_index] * last + offset[range_index]);
            OUTN = AGND + common_offset - 0.5 * (gain[range_index] * last + offset[range_index]);
        end
    end
endmodule
