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
    output logic STOP
);

    // The bench may change these between runs
    realtime qual_loss = QUAL_LOSS;
    realtime stop_delay = STOP_DELAY;

    realtime powered_at = 0;
    realtime lost_at = -1s;
    realtime edge_at = 0;
    logic    powered;
    logic    rose = 1'b0;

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

    // Model the missing-edge timer
    // Both timing nodes start discharged, so STOP is high from power-up and while
    // PD_A is high. It clears on the first rising edge after power-up, once both
    // nodes have been charged, and rises stop_delay after the last edge.
    initial STOP = 1'b1;

    always @(SCLK or powered) begin
        if (!powered) begin
            STOP = 1'b1;
            rose = 1'b0;
        end else begin
            if (SCLK === 1'b1)
                rose = 1'b1;
            if (rose)
                STOP = 1'b0;
            edge_at = $realtime;
        end
    end

    // Check the time-out on a grid offset from SCLK and QUAL
    initial begin
        #0.6ns;
        forever begin
            #1ns;
            if (powered && rose && $realtime - edge_at >= stop_delay)
                STOP = 1'b1;
        end
    end

endmodule
