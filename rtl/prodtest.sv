// Production test sequencer for the recording channel.
// When test rises it resets the modulator with mrst for 16 clocks, lets it settle
// for 8, and counts the ones of bit_in over exactly 256 clocks. The 9-bit count is
// then shifted out on sdo, MSB first, while frame is high, and the block waits for
// test to fall before it accepts another measurement.

`timescale 1ns / 1ps

module prodtest (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic bit_in,
    output logic mrst,
    output logic sdo,
    output logic frame
);

    localparam int ResetClocks = 16;
    localparam int SettleClocks = 8;
    localparam int CountClocks = 256;
    localparam int ShiftClocks = 9;

    typedef enum logic [2:0] {
        Idle,
        Reset,
        Settle,
        Count,
        Shift,
        Done
    } state_t;

    state_t state;
    logic [1:0] reset_sync;
    logic [1:0] test_sync;
    logic [7:0] timer;
    logic [8:0] count;
    logic [8:0] shifter;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    wire reset_n = reset_sync[1];

    // test synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) test_sync <= 2'b00;
        else test_sync <= {test_sync[0], test};
    end

    wire test_seen = test_sync[1];

    // sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= Idle;
            timer <= '0;
            count <= '0;
            shifter <= '0;
            mrst <= 1'b0;
            frame <= 1'b0;
        end else begin
            case (state)
                Idle: begin
                    if (test_seen) begin
                        state <= Reset;
                        timer <= '0;
                        mrst <= 1'b1;
                    end
                end

                Reset: begin
                    timer <= timer + 1'b1;
                    if (timer == ResetClocks - 1) begin
                        state <= Settle;
                        timer <= '0;
                        mrst <= 1'b0;
                    end
                end

                Settle: begin
                    timer <= timer + 1'b1;
                    if (timer == SettleClocks - 1) begin
                        state <= Count;
                        timer <= '0;
                        count <= '0;
                    end
                end

                Count: begin
                    timer <= timer + 1'b1;
                    count <= count + bit_in;
                    if (timer == CountClocks - 1) begin
                        state <= Shift;
                        timer <= '0;
                        shifter <= count + bit_in;
                        frame <= 1'b1;
                    end
                end

                Shift: begin
                    timer <= timer + 1'b1;
                    shifter <= shifter << 1;
                    if (timer == ShiftClocks - 1) begin
                        state <= Done;
                        timer <= '0;
                        frame <= 1'b0;
                    end
                end

                Done: begin
                    if (!test_seen) state <= Idle;
                end

                default: state <= Idle;
            endcase
        end
    end

    assign sdo = shifter[8];

endmodule
