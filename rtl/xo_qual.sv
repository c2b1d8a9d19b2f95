// Wake-up qualifier

module xo_qual (
    input  logic SCLK,
    input  logic QUAL,
    input  logic PD,
    input  logic STOP,
    output logic CLK_OUT,
    output logic READY,
    output logic BOOST,
    output logic PD_A
);

    localparam int BOOST_EDGES   = 1024;
    localparam int RELEASE_EDGES = 1056;

    logic [10:0] count;
    logic        released;
    logic        ready_q;
    logic        stop_request;
    logic [1:0]  stop_sync;
    logic        lost_sampled;
    logic        lost_stopped;
    logic        lost;
    logic        halt;
    logic        request;
    logic        gated;

    // Sample PD and QUAL drops on falling edges
    // The pair is held clear while PD is low and QUAL high, so a request only counts
    // once it has held over two falling edges.
    assign stop_request = PD | ~QUAL;

    always_ff @(negedge SCLK or negedge stop_request)
        if (!stop_request)
            stop_sync <= 2'b00;
        else
            stop_sync <= {stop_sync[0], stop_request};

    // Latch a QUAL drop after release on the edge that would take a sampled PD
    always_ff @(negedge SCLK or posedge PD)
        if (PD)
            lost_sampled <= 1'b0;
        else if (stop_sync[0] && released)
            lost_sampled <= 1'b1;

    // Latch a stopped SCLK
    // STOP rises only after about 0.5 us without an SCLK edge, so released is settled
    // when it clocks this flop.
    always_ff @(posedge STOP or posedge PD)
        if (PD)
            lost_stopped <= 1'b0;
        else
            lost_stopped <= lost_stopped | released;

    assign lost = lost_sampled | lost_stopped;

    // Stop on sampled PD, on PD with SCLK stopped, or on a loss
    assign halt = (PD & (stop_sync[1] | STOP)) | lost;

    // Count qualified edges
    // A QUAL edge that races SCLK can only leave a count below the true one, so QUAL
    // needs no synchroniser here. The count freezes once released or lost.
    always_ff @(posedge SCLK or posedge PD)
        if (PD)
            count <= '0;
        else if (!released && !lost)
            count <= QUAL ? count + 11'd1 : '0;

    // Hold the boost off once released, and after a loss until the next PD
    // A PD pulse too short to be sampled clears the count but leaves the clock running.
    assign BOOST = ~((count >= 11'(BOOST_EDGES)) | released | lost | PD);

    // Request two edges early
    // The enable flop and the gate's low phase each take one SCLK edge.
    assign request = (count == 11'(RELEASE_EDGES - 2));

    always_ff @(posedge SCLK or posedge halt)
        if (halt)
            released <= 1'b0;
        else if (request)
            released <= 1'b1;

    // Raise READY with the first CLK_OUT edge
    always_ff @(posedge SCLK or posedge halt)
        if (halt)
            ready_q <= 1'b0;
        else
            ready_q <= released;

    assign READY = ready_q;

    // Gate SCLK
    // The enable moves just after a rising edge, or just after a falling edge when a
    // sampled request clears it, so the latch never sees it move near its closing edge.
    // STOP only acts once SCLK has stopped.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (SCLK),
        .GATE (released),
        .GCLK (gated)
    );

    // Force CLK_OUT low once SCLK has stopped
    // The latch can't close while SCLK rests high, so the timer acts after it. A stuck
    // high phase is stretched to the time-out and then ended. Size 4 drives the MCU's
    // clkbuf_16 and 100 fF at under a quarter of its rated load.
    sky130_fd_sc_hd__and2b_4 clock_drive (
        .A_N (STOP),
        .B   (gated),
        .X   (CLK_OUT)
    );

    // Power down the analog
    // Before release PD acts at once. After release PD_A waits until halt has cleared
    // the enable. A loss holds it high until the next PD pulse.
    assign PD_A = (PD & ~released) | lost;

endmodule
