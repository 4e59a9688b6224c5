// ============================================================================
// volgmlp_bench.sv -- self-checking bench of the volgmlp model
// ============================================================================

module volgmlp_bench #(
    parameter string PARAMETERS = "volgmlp.dat"
);
    timeunit      1ns;
    timeprecision 1fs;

    localparam real PI                 = 3.14159265358979;
    localparam real FC_NOMINAL [2]     = '{1.0e6, 250.0e3};
    localparam int  SAMPLES_PER_PERIOD = 256;

    // Tone and step lengths in periods, and the check tolerances
    localparam int  SETTLE_PERIODS     = 24;
    localparam int  WINDOW_PERIODS     = 4;
    localparam int  DC_PERIODS         = 100;
    localparam real DC_LEVEL           = 0.2;
    localparam real TONE_LEVEL         = 0.1;
    localparam real GAIN_TOLERANCE     = 1.0e-4;
    localparam real RATIO_TOLERANCE    = 0.03;
    localparam real REPEAT_TOLERANCE   = 1.0e-4;
    localparam real BISECT_RESOLUTION  = 1.0e-5;

    // A VG line at its rail holds the cutoff over the top codes, so a step
    // may leave it flat within ten times the bisection's resolution.
    localparam real FLAT_TOLERANCE     = 1.0e-4;

    real        inp;
    real        inn;
    real        outp;
    real        outn;
    real        agnd;
    real        vdd;
    real        vss;
    real        ibias;
    logic       range_select;
    logic [5:0] trim;

    volgmlp #(.PARAMETERS(PARAMETERS)) dut (
        .INP   (inp),
        .INN   (inn),
        .OUTP  (outp),
        .OUTN  (outn),
        .AGND  (agnd),
        .IBIAS (ibias),
        .VSS   (vss),
        .RANGE (range_select),
        .TRIM  (trim),
        .VDD   (vdd)
    );

    int  failures;
    real cutoff        [2][64];
    real expected_gain [2];
    real expected_off  [2];
    real dc_gain;

    // ------------------------------------------------------------------------
    // Expected DC figures, read from the parameter file
    // ------------------------------------------------------------------------
    task automatic read_expected(input string path);
        int    handle;
        int    index;
        int    count;
        real   value;
        string name;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "volgmlp_bench: cannot read %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "volgmlp_bench: %s holds a line that is not 'name index value'", path);
            if (name != "gm" && (index < 0 || index > 1)) $fatal(1, "volgmlp_bench: %s range %0d", name, index);
            if (name == "gain")   expected_gain[index] = value;
            if (name == "offset") expected_off[index]  = value;
        end
        $fclose(handle);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures = failures + 1;
            $display("check failed: %s", message);
        end
    endtask

    function automatic real step_seconds();
        return 1.0 / (SAMPLES_PER_PERIOD * FC_NOMINAL[range_select ? 1 : 0]);
    endfunction

    // ------------------------------------------------------------------------
    // Drive and measure
    // ------------------------------------------------------------------------
    // Runs the input u = level sin(2 pi f t), or level alone where f is nil,
    // for a time, and returns the output's amplitude at f from a least-squares
    // fit of sine, cosine and offset over the last window, or the mean there.
    task automatic drive(input real f, input real level, input real seconds,
                         input real window, output real result);
        real h;
        real t;
        real u;
        real y;
        real s;
        real c;
        real sums [9];
        real ss, sc, cc, sn, cn, nn, ys, yc, yn;
        real det, a, b;
        int  steps;
        int  first;
        h     = step_seconds();
        steps = int'(seconds / h);
        first = steps - int'(window / h);
        for (int k = 0; k < 9; k++) sums[k] = 0.0;
        t = 0.0;
        for (int n = 0; n < steps; n++) begin
            u   = (f > 0.0) ? level * $sin(2.0 * PI * f * t) : level;
            inp = agnd + 0.5 * u;
            inn = agnd - 0.5 * u;
            #(h * 1.0e9);
            t = t + h;
            y = outp - outn;
            if (y != y) begin
                failures = failures + 1;
                $display("check failed: NaN output at %.9f s", $realtime * 1.0e-9);
                $display("bench_failures = %0d", failures);
                $finish;
            end
            if (n >= first) begin
                s = $sin(2.0 * PI * f * t);
                c = $cos(2.0 * PI * f * t);
                sums[0] += s * s;  sums[1] += s * c;  sums[2] += c * c;
                sums[3] += s;      sums[4] += c;      sums[5] += 1.0;
                sums[6] += y * s;  sums[7] += y * c;  sums[8] += y;
            end
        end
        if (f <= 0.0) begin
            result = sums[8] / sums[5];
        end else begin
            ss = sums[0]; sc = sums[1]; cc = sums[2]; sn = sums[3]; cn = sums[4];
            nn = sums[5]; ys = sums[6]; yc = sums[7]; yn = sums[8];
            det = ss * (cc * nn - cn * cn) - sc * (sc * nn - cn * sn) + sn * (sc * cn - cc * sn);
            a = (ys * (cc * nn - cn * cn) - sc * (yc * nn - cn * yn) + sn * (yc * cn - cc * yn)) / det;
            b = (ss * (yc * nn - yn * cn) - ys * (sc * nn - cn * sn) + sn * (sc * yn - yc * sn)) / det;
            result = $sqrt(a * a + b * b);
        end
    endtask

    // Gain at f relative to the DC gain, in dB
    task automatic relative_db(input real f, output real db);
        real amplitude;
        drive(f, TONE_LEVEL, (SETTLE_PERIODS + WINDOW_PERIODS) / f, WINDOW_PERIODS / f, amplitude);
        db = 20.0 * $log10(amplitude / (TONE_LEVEL * dc_gain));
    endtask

    // DC step to a level, checked against the expected gain and offset
    task automatic dc_check(input real level, input string what);
        real mean;
        real expected;
        bit  r;
        r = range_select;
        drive(0.0, level, DC_PERIODS / FC_NOMINAL[r], 1.0 / FC_NOMINAL[r], mean);
        expected = expected_gain[r] * level + expected_off[r];
        check(mean == mean && expected == expected &&
              (mean - expected < GAIN_TOLERANCE * expected_gain[r] * DC_LEVEL) &&
              (expected - mean < GAIN_TOLERANCE * expected_gain[r] * DC_LEVEL),
              $sformatf("%s: output %.6f V, not %.6f V", what, mean, expected));
        dc_gain = (mean - expected_off[r]) / level;
    endtask

    // ------------------------------------------------------------------------
    // Cutoff, the last frequency 1 dB below DC
    // ------------------------------------------------------------------------
    // From an upper bound at least 3 dB down, the tone steps down until the
    // gain is within 1 dB of DC, then bisects.
    task automatic find_cutoff(input real guess, input real factor, output real fc);
        real high;
        real low;
        real middle;
        real db;
        high = guess;
        relative_db(high, db);
        while (db > -3.0) begin
            high = high * 1.05;
            relative_db(high, db);
        end
        low = high / factor;
        relative_db(low, db);
        while (db < -1.0) begin
            high = low;
            low  = low / factor;
            relative_db(low, db);
        end
        while (high / low > 1.0 + BISECT_RESOLUTION) begin
            middle = $sqrt(low * high);
            relative_db(middle, db);
            if (db < -1.0) high = middle;
            else           low  = middle;
        end
        fc = $sqrt(low * high);
    endtask

    // Every code of one range, from code 0 up
    task automatic sweep_codes(input int r);
        real fc;
        for (int code = 0; code < 64; code++) begin
            trim = 6'(code);
            dc_check((code % 2 == 0) ? DC_LEVEL : -DC_LEVEL,
                     $sformatf("range %0d code %0d settling", r, code));
            if (code == 0) find_cutoff(2.0 * FC_NOMINAL[r], 1.03, fc);
            else           find_cutoff(1.06 * cutoff[r][code - 1], 1.01, fc);
            cutoff[r][code] = fc;
            $display("cutoff %0d %0d %.7e", r, code, fc);
            if (code > 0)
                check(fc > cutoff[r][code - 1] * (1.0 - FLAT_TOLERANCE),
                      $sformatf("range %0d: cutoff %.1f Hz at code %0d, below %.1f Hz at code %0d",
                                r, fc, code, cutoff[r][code - 1], code - 1));
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real   fc;
    string parameter_file;

    initial begin
        failures     = 0;
        vdd          = 3.3;
        vss          = 0.0;
        ibias        = 10.0e-6;
        agnd         = 0.5 * vdd;
        inp          = agnd;
        inn          = agnd;
        range_select = 1'b0;
        trim         = 6'd0;
        dc_gain      = 1.0;
        if (!$value$plusargs("volgmlp_parameters=%s", parameter_file)) parameter_file = PARAMETERS;
        read_expected(parameter_file);

        // Half a step apart from the model's samples
        #(0.5 * step_seconds() * 1.0e9);

        // Range 0, every code
        sweep_codes(0);

        // Range 0 to 1, every code
        range_select = 1'b1;
        dc_check(-DC_LEVEL, "range 0 to 1 at code 63 settling");
        sweep_codes(1);

        // Ratio of the ranges at each code
        for (int code = 0; code < 64; code++) begin
            check(cutoff[0][code] / cutoff[1][code] > 4.0 * (1.0 - RATIO_TOLERANCE) &&
                  cutoff[0][code] / cutoff[1][code] < 4.0 * (1.0 + RATIO_TOLERANCE),
                  $sformatf("code %0d: ranges %.1f and %.1f Hz are not 4:1 within %.0f%%",
                            code, cutoff[0][code], cutoff[1][code], 100.0 * RATIO_TOLERANCE));
        end

        // Range 1 to 0, the cutoff found again
        trim         = 6'd32;
        range_select = 1'b0;
        dc_check(DC_LEVEL, "range 1 to 0 at code 32 settling");
        find_cutoff(1.06 * cutoff[0][32], 1.01, fc);
        $display("cutoff again 0 32 %.7e", fc);
        check(fc / cutoff[0][32] - 1.0 < REPEAT_TOLERANCE && 1.0 - fc / cutoff[0][32] < REPEAT_TOLERANCE,
              $sformatf("range 0 code 32 after range 1: cutoff %.1f Hz, first %.1f Hz", fc, cutoff[0][32]));

        $display("bench_failures = %0d", failures);
        $finish;
    end
endmodule
