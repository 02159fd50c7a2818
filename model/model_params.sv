// Shared constants and plusarg readers of the channel model
`timescale 1ns / 1fs

package model_params;

    localparam real ClockHz = 1.024e6;
    localparam real Boltzmann = 1.380649e-23;
    localparam real Pi = 3.14159265358979323846;

    // A decimal number with optional sign, fraction and exponent, and nothing else
    function automatic bit is_number(string text);
        int i;
        int digits;
        int exponent_digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            exponent_digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_integer(string text);
        int i;
        i = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        if (i == text.len()) return 0;
        while (i < text.len()) begin
            if (text[i] < "0" || text[i] > "9") return 0;
            i++;
        end
        return 1;
    endfunction

    // Plusarg readers
    // Every parameter must be given; there are no defaults.
    function automatic string text_arg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model: missing +%s", name);
        if (text.len() == 0) $fatal(1, "model: +%s is empty", name);
        return text;
    endfunction

    function automatic real real_arg(string name);
        string text;
        text = text_arg(name);
        if (!is_number(text)) $fatal(1, "model: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic real positive_arg(string name);
        real value;
        value = real_arg(name);
        if (!(value > 0.0)) $fatal(1, "model: +%s must be positive, got %g", name, value);
        return value;
    endfunction

    function automatic real nonnegative_arg(string name);
        real value;
        value = real_arg(name);
        if (!(value >= 0.0)) $fatal(1, "model: +%s must not be negative, got %g", name, value);
        return value;
    endfunction

    function automatic longint integer_arg(string name);
        string text;
        longint value;
        text = text_arg(name);
        if (!is_integer(text) || text.len() > 18) $fatal(1, "model: +%s=%s is not an integer", name, text);
        void'($sscanf(text, "%d", value));
        return value;
    endfunction

    function automatic real kelvin_arg();
        real celsius;
        celsius = real_arg("temp_c");
        if (!(celsius > -273.15)) $fatal(1, "model: +temp_c=%g lies below absolute zero", celsius);
        return celsius + 273.15;
    endfunction

endpackage
