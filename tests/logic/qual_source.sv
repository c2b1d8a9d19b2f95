// Crystal, slicer and timer stand-in

`timescale 1ns / 1ps

// Parameters are plain nanoseconds, since Icarus 13 reads a time literal in a
// parameter port list as zero.
module qual_source #(
    parameter real HALF_PERIOD = 31.25,
    parameter real SWING_DELAY = 700,
    parameter real QUAL_DELAY  = 1500.4,
    parameter real QUAL_LOSS   = 1500,
    parameter real STOP_DELAY  = 500
) (
    input  logic PD_A,
    input  logic BOOST,
    input  logic alive,
    input  logic dip,
    output logic SCLK,
    output logic QUAL,
    output wire  STOP
);

    // The bench may change these between runs
    realtime qual_loss = QUAL_LOSS;
    realtime stop_delay = STOP_DELAY;

    realtime powered_at = 0;
    realtime lost_at = -1s;
    logic    powered;

    assign powered = (PD_A === 1'b0);

    // Note power-up and crystal loss
    always @(posedge powered) powered_at = $realtime;
    always @(negedge alive) lost_at = $realtime;

    // Toggle SCLK while the crystal swings
    // A dead crystal freezes SCLK at whatever level it had.
    initial SCLK = 1'b0;
    always begin
        #(HALF_PERIOD);
        if (powered && alive && $realtime - powered_at >= SWING_DELAY)
            SCLK = ~SCLK;
    end

    // Hold SCLK low while the slicer is cut
    always @(negedge powered) SCLK = 1'b0;

    // Qualify the swing on a 1 ns grid
    // The grid is offset by 0.1 ns to keep QUAL off SCLK's edges, which fall on
    // quarter nanoseconds, so the bench and the logic see the same QUAL at an edge.
    initial begin
        QUAL = 1'b0;
        #0.1ns;
        forever begin
            #1ns;
            QUAL = powered && !dip && $realtime - powered_at >= QUAL_DELAY
                   && (alive || $realtime - lost_at < qual_loss);
        end
    end

    // Take the missing-edge timer from the model, at the bench's time-out
    xo_edge_timer_model timer (.PD_A, .SCLK, .STOP);

    always @(stop_delay or timer.ready) begin
        timer.timeout_high = stop_delay;
        timer.timeout_low = stop_delay;
    end

endmodule
