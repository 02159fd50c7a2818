// Preamp from the electrode to out - vcm
`timescale 1ns / 1fs

// A gain with first-order high-pass and low-pass corners, stepped once a clock.
// Each corner is a bilinear section prewarped to its own frequency, and the
// gain is scaled so that the discrete response at 1 kHz equals pre_gain_db.
// Each falling edge computes the output for the next rising edge, where the
// first integrator samples it.
module preamp_model (
    input  logic clk,
    input  real  electrode,
    output real  out
);

    import model_params::*;
    import noise::*;

    real gain;
    real low_c;
    real high_c;
    real white_rms;
    bit active = 0;

    real input_prev;
    real lowpass_prev;
    real highpass_prev;

    gaussian_source white;
    flicker_noise flicker ();

    // Response of (b0 + b1 z^-1) / (a0 + a1 z^-1) at theta
    task automatic section_response(input real b0, input real b1, input real a0, input real a1,
                                    input real theta, output real magnitude, output real phase);
        magnitude = $sqrt((b0 * b0 + b1 * b1 + 2.0 * b0 * b1 * $cos(theta))
                          / (a0 * a0 + a1 * a1 + 2.0 * a0 * a1 * $cos(theta)));
        phase = $atan2(-b1 * $sin(theta), b0 + b1 * $cos(theta)) - $atan2(-a1 * $sin(theta), a0 + a1 * $cos(theta));
    endtask

    task automatic lowpass_response(input real hz, output real magnitude, output real phase);
        section_response(1.0, 1.0, 1.0 + high_c, 1.0 - high_c, 2.0 * Pi * hz / ClockHz, magnitude, phase);
    endtask

    task automatic highpass_response(input real hz, output real magnitude, output real phase);
        section_response(low_c, -low_c, 1.0 + low_c, 1.0 - low_c, 2.0 * Pi * hz / ClockHz, magnitude, phase);
    endtask

    // One sample
    function void step();
        real sample;
        real lowpass;
        real highpass;
        sample = electrode + white_rms * white.normal() + flicker.next();
        lowpass = (sample + input_prev - (1.0 - high_c) * lowpass_prev) / (1.0 + high_c);
        highpass = (low_c * (lowpass - lowpass_prev) - (1.0 - low_c) * highpass_prev) / (1.0 + low_c);
        input_prev = sample;
        lowpass_prev = lowpass;
        highpass_prev = highpass;
        out = gain * highpass;
    endfunction

    // Parameters and start
    // The sections start in the steady state of the electrode tone, and of the
    // 1/f noise's present level held as DC, so the high-pass corner (tens of
    // ms) leaves no transient in the record. electrode must already hold the
    // tone's value at the first sample, at half a clock.
    task setup(input real tone_v, input real tone_hz);
        real gain_db;
        real low_hz;
        real high_hz;
        real white_v;
        real flicker_v2;
        longint seed;
        real low_magnitude;
        real low_phase;
        real high_magnitude;
        real high_phase;
        real start_phase;
        real level;

        gain_db = real_arg("pre_gain_db");
        low_hz = positive_arg("pre_flow_hz");
        high_hz = positive_arg("pre_fhigh_khz") * 1e3;
        white_v = nonnegative_arg("pre_white_nv") * 1e-9;
        flicker_v2 = nonnegative_arg("pre_flicker_v2");
        seed = integer_arg("seed");
        if (!(low_hz < 1e3 && high_hz > 1e3 && high_hz < ClockHz / 2.0))
            $fatal(1, "model: preamp corners %g Hz and %g Hz must lie either side of 1 kHz, under %g Hz",
                   low_hz, high_hz, ClockHz / 2.0);

        // corners, prewarped
        low_c = 1.0 / $tan(Pi * low_hz / ClockHz);
        high_c = 1.0 / $tan(Pi * high_hz / ClockHz);
        lowpass_response(1e3, low_magnitude, low_phase);
        highpass_response(1e3, high_magnitude, high_phase);
        gain = 10.0 ** (gain_db / 20.0) / (low_magnitude * high_magnitude);

        // white density over 0 to fs/2
        white_rms = white_v * $sqrt(ClockHz / 2.0);
        white = new(seed, 1);
        flicker.setup(seed, 2, flicker_v2);

        // steady state one clock before the first sample
        lowpass_response(tone_hz, low_magnitude, low_phase);
        highpass_response(tone_hz, high_magnitude, high_phase);
        start_phase = -2.0 * Pi * tone_hz * 0.5 / ClockHz;
        level = flicker.value();
        input_prev = tone_v * $sin(start_phase) + level;
        lowpass_prev = tone_v * low_magnitude * $sin(start_phase + low_phase) + level;
        highpass_prev = tone_v * low_magnitude * high_magnitude * $sin(start_phase + low_phase + high_phase);

        step();
        active = 1;
    endtask

    always @(negedge clk) if (active) step();

endmodule
