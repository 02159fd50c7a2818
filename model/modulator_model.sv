// Second-order one-bit modulator: two delaying integrators and a comparator
`timescale 1ns / 1fs

module modulator_model (
    input  logic clk,
    input  logic reset,
    input  real  vin,
    output logic bit_out
);

    real integrator1_out;
    real integrator2_out;

    integrator_model #(.INDEX(1), .OTA_NOISE(1)) integrator1 (
        .clk(clk),
        .reset(reset),
        .dac(bit_out),
        .vin(vin),
        .vout(integrator1_out)
    );

    integrator_model #(.INDEX(2), .OTA_NOISE(0)) integrator2 (
        .clk(clk),
        .reset(reset),
        .dac(bit_out),
        .vin(integrator1_out),
        .vout(integrator2_out)
    );

    comparator_model comparator (
        .clk(clk),
        .vin(integrator2_out),
        .decision(bit_out)
    );

    task setup();
        integrator1.setup();
        integrator2.setup();
        comparator.setup();
    endtask

endmodule
