// Seeded white noise generator
`timescale 1ns / 1fs

package noise;

    import model_params::*;

    // White Gaussian stream
    // MRG32k3a in double arithmetic drives Box-Muller; its products stay under
    // 2^53, so the sequence is exact. The six start words mix the run's seed with
    // a stream number, so every source in the model draws its own sequence and a
    // run with the same seed repeats exactly.
    class gaussian_source;
        localparam real Modulus1 = 4294967087.0;
        localparam real Modulus2 = 4294944443.0;
        local real x10, x11, x12, x20, x21, x22;
        local bit spare_ready;
        local real spare;

        static function longint unsigned mix(longint unsigned word);
            word = (word ^ (word >> 30)) * 64'hBF58476D1CE4E5B9;
            word = (word ^ (word >> 27)) * 64'h94D049BB133111EB;
            return word ^ (word >> 31);
        endfunction

        static function real start_word(longint unsigned key, int index, real modulus);
            longint unsigned word;
            word = mix(key + 64'h9E3779B97F4A7C15 * longint'(index + 1));
            return real'((word >> 32) % longint'(modulus)) + 1.0;
        endfunction

        function new(longint seed, int stream);
            longint unsigned key;
            key = mix(longint'(seed) ^ mix(64'h243F6A8885A308D3 + longint'(stream)));
            x10 = start_word(key, 0, Modulus1 - 1.0);
            x11 = start_word(key, 1, Modulus1 - 1.0);
            x12 = start_word(key, 2, Modulus1 - 1.0);
            x20 = start_word(key, 3, Modulus2 - 1.0);
            x21 = start_word(key, 4, Modulus2 - 1.0);
            x22 = start_word(key, 5, Modulus2 - 1.0);
            spare_ready = 0;
            spare = 0.0;
        endfunction

        // open interval (0, 1)
        function real uniform();
            real p1;
            real p2;
            p1 = 1403580.0 * x11 - 810728.0 * x10;
            p1 -= $floor(p1 / Modulus1) * Modulus1;
            x10 = x11;
            x11 = x12;
            x12 = p1;
            p2 = 527612.0 * x22 - 1370589.0 * x20;
            p2 -= $floor(p2 / Modulus2) * Modulus2;
            x20 = x21;
            x21 = x22;
            x22 = p2;
            return (p1 > p2 ? p1 - p2 : p1 - p2 + Modulus1) / (Modulus1 + 1.0);
        endfunction

        function real normal();
            real radius;
            real angle;
            if (spare_ready) begin
                spare_ready = 0;
                return spare;
            end
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle = 2.0 * Pi * uniform();
            spare = radius * $sin(angle);
            spare_ready = 1;
            return radius * $cos(angle);
        endfunction
    endclass

endpackage
