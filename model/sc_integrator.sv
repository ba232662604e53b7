// switched-capacitor integrator stepped once a clock
//
// Charge transfer with an amplifier of finite DC gain, then linear settling over the integrating phase with slew
// limiting (doc/model.rst derives both). Voltages are taken from VCM.
module sc_integrator;

    localparam real TWO_PI = 6.283185307179586;

    // capacitor ratios to the integrating capacitor
    real signal_ratio = 0.25;      // capacitor that samples the input
    real reference_ratio = 0.25;   // capacitor that takes the reference
    real switched_ratio = 0.25;    // every sampling capacitor on the summing node while integrating
    real parasitic_ratio = 0.0;    // summing-node parasitic

    // amplifier
    real gain = 1.0e30;            // DC gain, V/V
    real ugf_hz = 1.0e30;
    real slew_v_per_s = 1.0e30;
    real settle_s = 175.0e-9;      // integrating phase

    real v = 0.0;

    // capacitances in farads; switched is every sampling capacitor on the summing node while integrating
    task automatic configure(input real sampling, input real reference, input real switched, input real parasitic,
                             input real integrating, input real gain_db, input real unity_hz,
                             input real slew_v_per_us, input real settle_ns);
        signal_ratio = sampling / integrating;
        reference_ratio = reference / integrating;
        switched_ratio = switched / integrating;
        parasitic_ratio = parasitic / integrating;
        gain = $pow(10.0, gain_db / 20.0);
        ugf_hz = unity_hz;
        slew_v_per_s = slew_v_per_us * 1.0e6;
        settle_s = settle_ns * 1.0e-9;
    endtask

    function automatic real feedback_factor();
        return 1.0 / (1.0 + switched_ratio + parasitic_ratio);
    endfunction

    task automatic step(input real u, input real reference);
        real target, delta, tau, slewing;

        // charge conservation on the summing node, which sits at -v/gain
        target = (v * (1.0 + (1.0 + parasitic_ratio) / gain) + signal_ratio * u - reference_ratio * reference)
                 / (1.0 + (1.0 + switched_ratio + parasitic_ratio) / gain);
        delta = target - v;

        // settling, slewing first where the step's initial slope exceeds the slew rate
        tau = 1.0 / (TWO_PI * feedback_factor() * ugf_hz);
        if (abs(delta) <= slew_v_per_s * tau) begin
            v = v + delta * (1.0 - $exp(-settle_s / tau));
        end else begin
            slewing = abs(delta) / slew_v_per_s - tau;
            if (settle_s <= slewing)
                v = v + sign(delta) * slew_v_per_s * settle_s;
            else
                v = v + delta - sign(delta) * slew_v_per_s * tau * $exp(-(settle_s - slewing) / tau);
        end
    endtask

    function automatic real abs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real sign(input real x);
        return x < 0.0 ? -1.0 : 1.0;
    endfunction

endmodule
