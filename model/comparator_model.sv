// StrongARM comparator with its set-reset latch
`timescale 1ns / 1fs

// The comparator fires at the falling clock edge (start of p1), just after the
// second integrator settles, and its bit holds for one clock. The bit is 1
// when vin lies above the trip point cmp_offset_mv.
module comparator_model (
    input  logic clk,
    input  real  vin,
    output logic decision
);

    import model_params::*;

    real offset;

    task setup();
        offset = real_arg("cmp_offset_mv") * 1e-3;
        decision = 1'b0;
    endtask

    // The 1 ns lag keeps the integrators on the previous bit at this edge.
    always @(negedge clk) #1 decision = vin > offset;

endmodule
