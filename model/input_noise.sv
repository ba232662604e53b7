// input-referred noise added to a sampled input once a clock
//
// White terms are independent normal samples each clock. Flicker noise is a sum of first-order sections
// x[n] = alpha x[n-1] + sqrt(1 - alpha^2) w[n] with equal variances and poles spaced two to a decade, which
// approximates 1/f. Its scale is set so that its power between band_low_hz and band_high_hz is flicker_rms^2,
// from the exact band power of each section.
module input_noise #(
    parameter int SEED = 1,
    parameter int SECTIONS = 13,
    parameter real LOWEST_POLE_HZ = 1.0
);

    localparam real PI = 3.141592653589793;
    localparam int RESOLUTION = 1000000;

    integer seed = SEED;
    real white_sigma = 0.0;
    real flicker_scale = 0.0;
    real pole[SECTIONS];
    real drive[SECTIONS];
    real state[SECTIONS];

    function automatic real normal();
        return $itor($dist_normal(seed, 0, RESOLUTION)) / RESOLUTION;
    endfunction

    // share of a section's variance between two frequencies (one-sided, the whole spectrum holds 1)
    function automatic real band_share(input real alpha, input real low_hz, input real high_hz,
                                       input real clock_hz);
        real ratio;
        ratio = (1.0 + alpha) / (1.0 - alpha);
        return 2.0 / PI * ($atan(ratio * $tan(PI * high_hz / clock_hz)) - $atan(ratio * $tan(PI * low_hz / clock_hz)));
    endfunction

    task automatic configure(input real white_rms, input real flicker_rms, input real band_low_hz,
                             input real band_high_hz, input real clock_hz);
        real share;
        white_sigma = white_rms;
        share = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            pole[k] = $exp(-2.0 * PI * LOWEST_POLE_HZ * $pow(10.0, k / 2.0) / clock_hz);
            drive[k] = $sqrt(1.0 - pole[k] * pole[k]);
            share = share + band_share(pole[k], band_low_hz, band_high_hz, clock_hz);
        end
        flicker_scale = flicker_rms / $sqrt(share);

        // each section starts from its stationary distribution
        for (int k = 0; k < SECTIONS; k++) state[k] = flicker_scale > 0.0 ? normal() : 0.0;
    endtask

    function automatic real sample();
        real flicker;
        flicker = 0.0;
        if (flicker_scale > 0.0) begin
            for (int k = 0; k < SECTIONS; k++) begin
                state[k] = pole[k] * state[k] + drive[k] * normal();
                flicker = flicker + state[k];
            end
        end
        return (white_sigma > 0.0 ? white_sigma * normal() : 0.0) + flicker_scale * flicker;
    endfunction

endmodule
