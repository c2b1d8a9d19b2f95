// Macro behavioural view

`timescale 1ns / 1ps

module radiant_quartz (
    inout  wire VDD,
    inout  wire VSS,
    inout  wire IREF,
    input  wire PD,
    inout  wire XIN,
    inout  wire XOUT,
    output wire CLK_OUT,
    output wire READY
);

    // Figures of the block runs at tt
    // The model folder must be on the include path (-I model, +incdir+model).
    `include "radiant_quartz_tt.svh"

    wire PD_A, BOOST, SCLK, QUAL, STOP;

    // Core, load capacitors and slicer
    // The supplies, IREF and the crystal pins are not modelled. The crystal is the
    // board's, taken as always present.
    xo_model #(
        .PRESET(1'b1),
        .GM_RUN(GM_RUN),
        .GM_WAKE(GM_WAKE),
        .KNEE_RUN(KNEE_RUN),
        .KNEE_WAKE(KNEE_WAKE),
        .C1_RUN(C1_RUN),
        .C2_RUN(C2_RUN),
        .C3_RUN(C3_RUN),
        .C1_WAKE(C1_WAKE),
        .C2_WAKE(C2_WAKE),
        .C3_WAKE(C3_WAKE),
        .RM(RM),
        .LM(LM),
        .CM(CM),
        .C0(C0),
        .TIME_STEP(TIME_STEP),
        .BIAS_DELAY(BIAS_DELAY),
        .START_AMP(START_AMP),
        .OFFSET(OFFSET),
        .SLICER_DELAY(SLICER_DELAY),
        .QUAL_THRESHOLD(QUAL_THRESHOLD),
        .QUAL_RISE(QUAL_RISE),
        .QUAL_DROP(QUAL_DROP)
    ) crystal (
        .PD_A,
        .BOOST,
        .alive(1'b1),
        .dip(1'b0),
        .SCLK,
        .QUAL
    );

    // Missing-edge timer
    xo_edge_timer_model #(
        .PRESET(1'b1),
        .STOP_HIGH(STOP_HIGH),
        .STOP_LOW(STOP_LOW)
    ) timer (
        .PD_A,
        .SCLK,
        .STOP
    );

    // Qualifier
    xo_qual qual (
        .SCLK,
        .QUAL,
        .PD,
        .STOP,
        .CLK_OUT,
        .READY,
        .BOOST,
        .PD_A
    );

endmodule
