// Qualifier bench on the model

`timescale 1ns / 1ps

module model_bench;

    localparam int      BOOST_EDGES   = 1024;
    localparam int      RELEASE_EDGES = 1056;
    localparam realtime SETTLE        = 5ns;
    localparam realtime DEAD_LIMIT    = 2us;
    localparam realtime LOSS_HOLD     = 5us;

    logic PD;
    logic alive = 1'b1;
    wire  SCLK, QUAL, STOP, CLK_OUT, READY, BOOST, PD_A;

    int      failures = 0;
    int      qualified = 0;
    int      boost_edge = -1;
    logic    counting = 1'b0;
    logic    released_seen = 1'b0;
    realtime clock_rise = -1s;
    realtime clock_fall = -1s;
    real     period;

    xo_model crystal (.PD_A, .BOOST, .alive, .dip(1'b0), .SCLK, .QUAL);
    xo_edge_timer_model timer (.PD_A, .SCLK, .STOP);
    xo_qual dut (.*);

    function automatic void fail(string message);
        failures++;
        $display("  FAIL at %0.2f ns: %s", $realtime, message);
    endfunction

    // Check every CLK_OUT pulse for width, READY and PD_A
    // A stuck phase may be stretched, never shortened below 45% of the period.
    always @(CLK_OUT) begin
        if (CLK_OUT === 1'b1) begin
            if (clock_fall >= 0 && $realtime - clock_fall < 0.45 * period)
                fail($sformatf("CLK_OUT low for only %0.2f ns", $realtime - clock_fall));
            if (PD_A === 1'b1) fail("CLK_OUT pulse while PD_A is high");
            clock_rise = $realtime;
        end else if (CLK_OUT === 1'b0) begin
            if (clock_rise >= 0 && $realtime - clock_rise < 0.45 * period)
                fail($sformatf("CLK_OUT high for only %0.2f ns", $realtime - clock_rise));
            clock_fall = $realtime;
        end else if ($realtime > 1ns) begin
            fail("CLK_OUT is unknown");
        end
    end

    always @(posedge CLK_OUT) begin
        #(SETTLE);
        if (READY !== 1'b1) fail("CLK_OUT pulse without READY");
    end

    // Count qualified edges as the qualifier must, and note where BOOST falls
    always @(posedge SCLK) if (counting && !released_seen) begin
        qualified = (QUAL === 1'b1) ? qualified + 1 : 0;
        #(SETTLE);
        if (BOOST === 1'b0 && boost_edge < 0) boost_edge = qualified;
        if (CLK_OUT === 1'b1) begin
            released_seen = 1'b1;
            $display("  released at qualified edge %0d, BOOST off at %0d, XIN %0.1f mV",
                     qualified, boost_edge, 1e3 * crystal.amplitude);
            if (qualified != RELEASE_EDGES)
                fail($sformatf("released at edge %0d, expected %0d", qualified, RELEASE_EDGES));
            if (boost_edge != BOOST_EDGES)
                fail($sformatf("BOOST fell at edge %0d, expected %0d", boost_edge, BOOST_EDGES));
        end
    end

    // Release PD and wait for the clock
    task automatic wake_up(string label, realtime limit = 1ms);
        qualified = 0;
        boost_edge = -1;
        released_seen = 1'b0;
        counting = 1'b1;
        PD = 1'b0;
        #(SETTLE);
        if (PD_A !== 1'b0 || BOOST !== 1'b1) fail($sformatf("%s: PD_A = %b, BOOST = %b after PD fell", label, PD_A, BOOST));
        fork
            wait (released_seen);
            #(limit);
        join_any
        disable fork;
        if (!released_seen) fail($sformatf("%s: no release within %0.0f us", label, limit / 1us));
        #(SETTLE);
        if (READY !== 1'b1) fail($sformatf("%s: READY low after release", label));
    endtask

    // Check that a state holds with PD low
    task automatic hold(string label, logic pd_a, logic ready, logic boost);
        if (PD_A !== pd_a || READY !== ready || BOOST !== boost || CLK_OUT !== 1'b0)
            fail($sformatf("%s: PD_A = %b, READY = %b, BOOST = %b, CLK_OUT = %b", label, PD_A, READY, BOOST, CLK_OUT));
        fork
            #(LOSS_HOLD);
            @(PD_A or READY or BOOST or CLK_OUT) fail($sformatf("%s: the state did not hold", label));
        join_any
        disable fork;
    endtask

    // Stop a bench that hangs
    initial begin
        #10ms;
        fail("bench did not finish within 10 ms");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        wait (crystal.ready && timer.ready);
        period = 1e9 / crystal.frequency;

        // Power up with PD high
        #1;
        PD = 1'b1;
        #1us;
        $display("power-up: PD_A = %b, READY = %b, CLK_OUT = %b, STOP = %b", PD_A, READY, CLK_OUT, STOP);
        if (PD_A !== 1'b1 || READY !== 1'b0 || CLK_OUT !== 1'b0) fail("wrong state at power-up");

        // Wake up from 1 uV and settle
        $display("wake-up from the noise floor");
        wake_up("first wake-up");
        #20us;
        $display("  XIN amplitude %0.1f mV 20 us after release", 1e3 * crystal.amplitude);
        if (READY !== 1'b1 || BOOST !== 1'b0 || PD_A !== 1'b0) fail("released state did not hold");

        // Power down after release
        $display("power-down after release");
        counting = 1'b0;
        @(posedge SCLK);
        #20ns;
        PD = 1'b1;
        repeat (2) @(negedge SCLK);
        #(SETTLE);
        if (PD_A !== 1'b1 || READY !== 1'b0 || CLK_OUT !== 1'b0) fail("power-down: PD_A, READY or CLK_OUT wrong after two falling edges");

        // Open the crystal after release, in a high phase
        $display("crystal opened after release");
        #20us;
        wake_up("second wake-up");
        counting = 1'b0;
        @(posedge SCLK);
        #5ns alive = 1'b0;
        fork
            wait (PD_A === 1'b1);
            #(DEAD_LIMIT);
        join_any
        disable fork;
        #(SETTLE);
        hold("loss", 1'b1, 1'b0, 1'b0);
        alive = 1'b1;
        hold("loss with the crystal back", 1'b1, 1'b0, 1'b0);

        // Restart on a PD pulse
        $display("restart on a PD pulse");
        PD = 1'b1;
        #1us;
        wake_up("wake-up after the loss");
        counting = 1'b0;

        // Power down with a dead crystal before release
        $display("dead crystal");
        PD = 1'b1;
        #20us;
        alive = 1'b0;
        PD = 1'b0;
        #300us;
        if (READY !== 1'b0 || CLK_OUT !== 1'b0 || BOOST !== 1'b1) fail("dead crystal: READY, CLK_OUT or BOOST wrong");
        PD = 1'b1;
        #(DEAD_LIMIT);
        if (PD_A !== 1'b1) fail("dead crystal: PD_A not high within 2 us of PD");
        alive = 1'b1;

        #1us;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
