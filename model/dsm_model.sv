// second-order single-bit modulator: v1[n+1] = v1[n] + a1 (u[n] - y[n] Vref), v2[n+1] = v2[n] + a2 (v1[n] - b2 y[n]
// Vref), y[n] = sign(v2[n]), each integrator with its amplifier's impairments and the first with its input noise
//
// Every figure comes as a plusarg (doc/model.rst lists them). The bits of `clocks` clocks after `lead` clocks are
// written to the file named by +bits, one a line, 1 for VREFP.
`timescale 1ns / 1ps
module dsm_model;

    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;

    sc_integrator first ();
    sc_integrator second ();
    comparator decision ();
    input_noise #(.SEED(20260101)) first_noise ();
    input_noise #(.SEED(20260202)) second_noise ();

    // record
    int clocks = 74240;
    int lead = 2048;
    int periods = 29;
    real clock_hz = 2.56e6;
    real band_hz = 10.0e3;
    real amplitude_v = 0.375;
    real vref_v = 0.75;
    string bits_path = "bits.txt";

    // circuit
    real temp_c = 27.0;
    real cs1 = 1.0e-12, ci1 = 4.0e-12, cx1 = 0.0;
    real cs2 = 0.5e-12, cr2 = 0.25e-12, ci2 = 1.0e-12;
    real gain1_db = 600.0, ugf1_hz = 1.0e30, slew1_v_per_us = 1.0e30;
    real gain2_db = 600.0, ugf2_hz = 1.0e30, slew2_v_per_us = 1.0e30;
    real settle_ns = 175.0;
    real ota1_offset_v = 0.0, comp_offset_v = 0.0;
    real white1_v_per_rthz = 0.0, flicker1_rms_v = 0.0;
    int ktc = 1;
    int seed = 0;

    real kt, first_ktc_v, second_ktc_v, white_v, tone, band_share;
    real u, y;
    integer file;

    task automatic read_plusargs();
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("lead=%d", lead));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("clock_hz=%f", clock_hz));
        void'($value$plusargs("band_hz=%f", band_hz));
        void'($value$plusargs("amplitude_v=%f", amplitude_v));
        void'($value$plusargs("vref_v=%f", vref_v));
        void'($value$plusargs("bits=%s", bits_path));
        void'($value$plusargs("temp_c=%f", temp_c));
        void'($value$plusargs("cs1=%f", cs1));
        void'($value$plusargs("ci1=%f", ci1));
        void'($value$plusargs("cx1=%f", cx1));
        void'($value$plusargs("cs2=%f", cs2));
        void'($value$plusargs("cr2=%f", cr2));
        void'($value$plusargs("ci2=%f", ci2));
        void'($value$plusargs("gain1_db=%f", gain1_db));
        void'($value$plusargs("ugf1_hz=%f", ugf1_hz));
        void'($value$plusargs("slew1_v_per_us=%f", slew1_v_per_us));
        void'($value$plusargs("gain2_db=%f", gain2_db));
        void'($value$plusargs("ugf2_hz=%f", ugf2_hz));
        void'($value$plusargs("slew2_v_per_us=%f", slew2_v_per_us));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("ota1_offset_v=%f", ota1_offset_v));
        void'($value$plusargs("comp_offset_v=%f", comp_offset_v));
        void'($value$plusargs("white1_v_per_rthz=%f", white1_v_per_rthz));
        void'($value$plusargs("flicker1_rms_v=%f", flicker1_rms_v));
        void'($value$plusargs("ktc=%d", ktc));
        void'($value$plusargs("seed=%d", seed));
    endtask

    function automatic real below_tone_db(input real band_power);
        return band_power > 0.0 ? 10.0 * $log10(tone / band_power) : 999.0;
    endfunction

    initial begin
        read_plusargs();

        // first integrator: Cs1 samples the input on phase 1 and takes the reference on phase 2
        first.configure(cs1, cs1, cs1, cx1, ci1, gain1_db, ugf1_hz, slew1_v_per_us, settle_ns);

        // second integrator: Cs2 from v1, Cr2 to the reference
        second.configure(cs2, cr2, cs2 + cr2, 0.0, ci2, gain2_db, ugf2_hz, slew2_v_per_us, settle_ns);

        decision.offset = comp_offset_v;

        // switch kT/C of both phases, and the amplifier's white noise through the integrator's closed-loop noise
        // bandwidth (pi/2) beta UGF, all sampled once a clock; flicker only over the record's band
        first_noise.seed = first_noise.seed + seed;
        second_noise.seed = second_noise.seed + seed;
        kt = BOLTZMANN * (temp_c + 273.15);
        first_ktc_v = ktc ? $sqrt(2.0 * kt / cs1) : 0.0;
        second_ktc_v = ktc ? $sqrt(2.0 * kt * (cs2 + cr2)) / cs2 : 0.0;
        white_v = white1_v_per_rthz * $sqrt(PI / 2.0 * first.feedback_factor() * ugf1_hz);
        first_noise.configure($sqrt(first_ktc_v ** 2 + white_v ** 2), flicker1_rms_v, clock_hz / clocks, band_hz,
                              clock_hz);
        second_noise.configure(second_ktc_v, 0.0, clock_hz / clocks, band_hz, clock_hz);

        // each input-referred term against the tone
        tone = amplitude_v ** 2 / 2.0;
        band_share = 2.0 * band_hz / clock_hz;
        $display("noise_ktc_db = %.3f", below_tone_db(first_ktc_v ** 2 * band_share));
        $display("noise_white_db = %.3f", below_tone_db(white_v ** 2 * band_share));
        $display("noise_flicker_db = %.3f", below_tone_db(flicker1_rms_v ** 2));
        $display("noise_white_bandwidth_mhz = %.4f", PI / 2.0 * first.feedback_factor() * ugf1_hz / 1.0e6);

        file = $fopen(bits_path, "w");
        if (file == 0) $fatal(1, "can't write %s", bits_path);
        for (int n = 0; n < lead + clocks; n++) begin
            u = amplitude_v * $sin(2.0 * PI * periods * n / clocks);
            y = decision.decide(second.v);
            if (n >= lead) $fwrite(file, "%0d\n", y > 0.0);
            second.step(first.v + second_noise.sample(), y * vref_v);
            first.step(u + ota1_offset_v + first_noise.sample(), y * vref_v);
        end
        $fclose(file);
        $display("model_clocks = %0d", clocks);
        $finish;
    end

endmodule
