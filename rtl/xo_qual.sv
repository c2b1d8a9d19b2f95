// Wake-up qualifier

module xo_qual (
    input  logic SCLK,
    input  logic QUAL,
    input  logic PD,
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
    logic [1:0]  pd_sync;
    logic        halt;
    logic        request;

    // Sample PD on falling edges
    // The pair is held clear while PD is low, so its value only counts once PD is high.
    always_ff @(negedge SCLK or negedge PD)
        if (!PD)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], PD};

    // Stop on sampled PD or a dead crystal
    assign halt = PD & (pd_sync[1] | ~QUAL);

    // Count qualified edges
    // A QUAL edge that races SCLK can only leave a count below the true one, so QUAL
    // needs no synchroniser. The count freezes once released, so a later amplitude dip
    // that drops QUAL neither turns the boost back on nor stops the MCU's clock.
    always_ff @(posedge SCLK or posedge PD)
        if (PD)
            count <= '0;
        else if (!released)
            count <= QUAL ? count + 11'd1 : '0;

    // Hold the boost off once released
    // A PD pulse too short to be sampled clears the count but leaves the clock running.
    assign BOOST = ~((count >= 11'(BOOST_EDGES)) | released | PD);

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
    // The enable moves just after a rising edge, or just after a falling edge when the
    // sampled PD clears it, so the latch never sees it move near its closing edge.
    // Size 4 drives the MCU's clkbuf_16 and 100 fF at under a quarter of its rated load.
    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK  (SCLK),
        .GATE (released),
        .GCLK (CLK_OUT)
    );

    // Power down the analog
    // Before release PD acts at once. After release PD_A waits until halt has cleared
    // the enable, on the sampled PD or on QUAL low once SCLK has stopped.
    assign PD_A = PD & ~released;

endmodule
