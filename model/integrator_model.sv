// Switched-capacitor delaying integrator with reference DAC, differential
`timescale 1ns / 1fs

// At the rising clock edge (end of p1) Cs holds vin on both sides. Over the
// high half clock (p2) Cs moves to the DAC level and its charge goes into
// Ci, and the output reaches its new value at the falling edge. An OTA of
// DC gain A with feedback factor beta = Ci / (Ci + Cs) gives
//
//   target = leak * vout + gain * (sampled - dac + noise)
//   leak = (A + 1) / (A + 1 + Cs/Ci),  gain = (Cs/Ci) * A / (A + 1/beta)
//
// and the output moves toward target over the half clock with slewing and
// linear settling. reset (mrst) shorts Ci, so the output is held at zero.
module integrator_model #(
    parameter int INDEX = 1,
    parameter bit OTA_NOISE = 0
) (
    input  logic clk,
    input  logic reset,
    input  logic dac,
    input  real  vin,
    output real  vout
);

    import model_params::*;
    import noise::*;

    real cs;
    real ci;
    real vref;
    real dc_gain;
    real gbw;
    real slew;
    real tau;
    real half_period;
    real feedback;
    real gain;
    real leak;
    real ktc_rms;
    real ota_white_rms;
    real sampled;

    gaussian_source ktc;
    gaussian_source ota_white;
    flicker_noise ota_flicker ();

    // Slewing and linear settling over the half clock
    // When the step needs more than the slew rate at its start, the output
    // slews until the remaining step is slew * tau and settles linearly after.
    function automatic real settled(input real step);
        real size;
        real slewing;
        size = $abs(step);
        if (size <= slew * tau) return step * (1.0 - $exp(-half_period / tau));
        slewing = size / slew - tau;
        if (slewing >= half_period) return (step > 0.0 ? 1.0 : -1.0) * slew * half_period;
        return (step > 0.0 ? 1.0 : -1.0) * (size - slew * tau * $exp(-(half_period - slewing) / tau));
    endfunction

    // kT/C of one phase, both sides
    function real ktc_noise();
        return ktc_rms * (ktc.normal() - ktc.normal());
    endfunction

    task setup();
        real kelvin;
        real white_v;
        real flicker_v2;
        longint seed;

        cs = positive_arg($sformatf("cs%0d_pf", INDEX)) * 1e-12;
        ci = positive_arg($sformatf("ci%0d_pf", INDEX)) * 1e-12;
        dc_gain = 10.0 ** (real_arg($sformatf("ota%0d_a0_db", INDEX)) / 20.0);
        gbw = positive_arg($sformatf("ota%0d_gbw_mhz", INDEX)) * 1e6;
        slew = positive_arg($sformatf("ota%0d_slew_vus", INDEX)) * 1e6;
        tau = positive_arg($sformatf("ota%0d_tau_ns", INDEX)) * 1e-9;
        vref = positive_arg("vref");
        kelvin = kelvin_arg();
        seed = integer_arg("seed");

        // finite DC gain
        feedback = ci / (ci + cs);
        leak = (dc_gain + 1.0) / (dc_gain + 1.0 + cs / ci);
        gain = cs / ci * dc_gain / (dc_gain + 1.0 / feedback);
        half_period = 0.5 / ClockHz;

        // kT/C, each side and phase
        ktc_rms = $sqrt(Boltzmann * kelvin / cs);
        ktc = new(seed, 10 * INDEX + 1);

        // OTA input noise
        // The white part is sampled at the end of p2 with the closed-loop
        // bandwidth beta * GBW, a noise bandwidth of (pi/2) beta GBW, and folds
        // into the Nyquist band as one white sample a clock. The 1/f part lies
        // in the band and enters as it is.
        white_v = 0.0;
        flicker_v2 = 0.0;
        if (OTA_NOISE) begin
            white_v = nonnegative_arg($sformatf("ota%0d_white_nv", INDEX)) * 1e-9;
            flicker_v2 = nonnegative_arg($sformatf("ota%0d_flicker_v2", INDEX));
        end
        ota_white_rms = white_v * $sqrt(Pi / 2.0 * feedback * gbw);
        ota_white = new(seed, 10 * INDEX + 2);
        ota_flicker.setup(seed, 10 * INDEX + 3, flicker_v2);

        sampled = 0.0;
        vout = 0.0;
    endtask

    // end of p1
    always @(posedge clk) sampled = vin + ktc_noise();

    // end of p2
    always @(negedge clk) begin
        real charge;
        real target;
        if (reset === 1'b1) begin
            vout = 0.0;
        end else begin
            charge = sampled - (dac ? vref : -vref) + ktc_noise();
            if (OTA_NOISE) charge += ota_white_rms * ota_white.normal() + ota_flicker.next();
            target = leak * vout + gain * charge;
            vout += settled(target - vout);
        end
    end

endmodule
