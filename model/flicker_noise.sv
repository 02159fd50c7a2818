// 1/f noise source of one-sided density flicker_v2 / f
`timescale 1ns / 1fs

// A sum of first-order low-pass sections on white noise, one corner a decade
// from 0.1 Hz to 100 kHz, stepped once a clock. Each section carries the
// power of one decade of 1/f noise (flicker_v2 ln 10), and the sum follows
// flicker_v2 / f within 0.3 dB from 1 Hz to 20 kHz. Every section starts from
// a draw of its stationary distribution, so there is no start-up transient.
// The sections live in module arrays because Icarus mishandles real array
// properties of a class.
module flicker_noise;

    import model_params::*;
    import noise::*;

    localparam int Sections = 7;

    gaussian_source white;
    real pole[Sections];
    real drive[Sections];
    real level[Sections];

    task setup(input longint seed, input int stream, input real flicker_v2);
        real corner_hz;
        real variance;
        white = new(seed, stream);
        variance = flicker_v2 * $ln(10.0);
        for (int k = 0; k < Sections; k++) begin
            corner_hz = 0.1 * 10.0 ** k;
            pole[k] = $exp(-2.0 * Pi * corner_hz / ClockHz);
            drive[k] = $sqrt(variance * (1.0 - pole[k] * pole[k]));
            level[k] = $sqrt(variance) * white.normal();
        end
    endtask

    function real value();
        real sum;
        sum = 0.0;
        for (int k = 0; k < Sections; k++) sum += level[k];
        return sum;
    endfunction

    function real next();
        for (int k = 0; k < Sections; k++) level[k] = pole[k] * level[k] + drive[k] * white.normal();
        return value();
    endfunction

endmodule
