// Testbench of the channel model: SNDR and channel bitstreams, and the production test
`timescale 1ns / 1fs

module model_tb;

    import model_params::*;

    localparam realtime HalfPeriod = 488.28125;
    localparam int WarmupClocks = 4096;
    localparam int TestClocks = 512;

    typedef enum int {Sndr, Channel, Test} mode_t;

    string mode_name;
    mode_t mode = Sndr;
    string out_path;
    int out_file;
    longint clocks;
    real amplitude;
    real frequency;
    real vtest;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic mrst;
    logic sdo;
    logic frame;
    logic bit_out;
    longint clock_count = 0;

    real tone;
    real preamp_out;
    real modulator_in;
    real integrator1_peak = 0.0;
    real integrator2_peak = 0.0;

    preamp_model preamp (
        .clk(clk),
        .electrode(tone),
        .out(preamp_out)
    );

    modulator_model modulator (
        .clk(clk),
        .reset(mrst === 1'b1),
        .vin(modulator_in),
        .bit_out(bit_out)
    );

    prodtest sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .bit_in(bit_out),
        .mrst(mrst),
        .sdo(sdo),
        .frame(frame)
    );

    // Tone at the next sampling instant
    // clock_count moves after every rising edge, so the tone changes only
    // once the first integrator has sampled it.
    function real tone_at(longint index);
        return amplitude * $sin(2.0 * Pi * frequency * (real'(index) + 0.5) / ClockHz);
    endfunction

    always @(clock_count) if (mode != Test) tone = tone_at(clock_count);

    always @* begin
        case (mode)
            Sndr: modulator_in = tone;
            Channel: modulator_in = preamp_out;
            default: modulator_in = test ? vtest : 0.0;
        endcase
    end

    always @(posedge clk) clock_count <= clock_count + 1;

    function void open_out();
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model: cannot write %s", out_path);
    endfunction

    // Set-up
    initial begin
        mode_name = text_arg("mode");
        out_path = text_arg("out");
        if (mode_name == "sndr") mode = Sndr;
        else if (mode_name == "channel") mode = Channel;
        else if (mode_name == "test") mode = Test;
        else $fatal(1, "model: +mode=%s is not sndr, channel or test", mode_name);

        if (mode == Test) begin
            vtest = real_arg("vtest");
        end else begin
            clocks = integer_arg("clocks");
            if (clocks < 1) $fatal(1, "model: +clocks must be at least 1, got %0d", clocks);
            amplitude = real_arg("amplitude");
            frequency = positive_arg("frequency_hz");
            tone = tone_at(0);
        end

        modulator.setup();
        if (mode == Channel) preamp.setup(amplitude, frequency);

        if (mode != Test) open_out();

        fork
            forever #HalfPeriod clk = ~clk;
            #1500 rst_n = 1'b1;
            if (mode == Test) #2500 test = 1'b1;
        join_none
    end

    // Bitstream, as the logic sees it at the rising edge
    always @(posedge clk) begin
        if (mode != Test && clock_count >= WarmupClocks) begin
            $fdisplay(out_file, "%0d", bit_out);
            if (clock_count == WarmupClocks + clocks - 1) begin
                $fclose(out_file);
                $display("model: %0d bits after %0d warm-up clocks in %s", clocks, WarmupClocks, out_path);
                $display("integrator1_peak_v = %.4f", integrator1_peak);
                $display("integrator2_peak_v = %.4f", integrator2_peak);
                $finish;
            end
        end
    end

    // Output swings (differential), over the written record
    always @(negedge clk) begin
        if (clock_count >= WarmupClocks) begin
            if ($abs(modulator.integrator1_out) > integrator1_peak) integrator1_peak = $abs(modulator.integrator1_out);
            if ($abs(modulator.integrator2_out) > integrator2_peak) integrator2_peak = $abs(modulator.integrator2_out);
        end
    end

    // Serial word
    // prodtest moves sdo and frame on the rising edge, so both are read on the
    // falling edge. The word must be exactly 9 bits long.
    int word_bits = 0;
    int word = 0;

    always @(negedge clk) begin
        if (mode == Test) begin
            if (frame === 1'b1) begin
                if (sdo !== 1'b0 && sdo !== 1'b1) $fatal(1, "model: sdo is %b inside the frame", sdo);
                word = 2 * word + sdo;
                word_bits++;
                if (word_bits > 9) $fatal(1, "model: frame is longer than 9 clocks");
            end else if (frame === 1'b0 && word_bits > 0) begin
                if (word_bits != 9) $fatal(1, "model: frame is %0d clocks long, not 9", word_bits);
                $display("model_count = %0d", word);
                open_out();
                $fdisplay(out_file, "model_count = %0d", word);
                $fclose(out_file);
                $finish;
            end else if (clock_count > 2 && frame !== 1'b0) begin
                $fatal(1, "model: frame is %b", frame);
            end
            if (clock_count >= TestClocks) $fatal(1, "model: no complete frame within %0d clocks", TestClocks);
        end
    end

endmodule
