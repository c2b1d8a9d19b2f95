// Qualifier bench

`timescale 1ns / 1ps

module qual_bench;

    localparam realtime HALF_PERIOD   = 31.25ns;
    localparam realtime PERIOD        = 2 * HALF_PERIOD;
    localparam realtime SETTLE        = 5ns;
    localparam realtime AT_ONCE       = 2ns;
    localparam realtime SAMPLED_LIMIT = 2 * PERIOD + AT_ONCE;
    localparam realtime DEAD_LIMIT    = 2us;
    localparam int      BOOST_EDGES   = 1024;
    localparam int      RELEASE_EDGES = 1056;
    localparam int      PD_STEPS      = 32;
    localparam int      QUAL_STEPS    = 32;
    localparam realtime STOP_LEAST    = 250ns;
    localparam realtime STOP_MOST     = 1us;
    localparam realtime LOSS_HOLD     = 5us;
    localparam realtime GATE_SETUP    = 5ns;

    logic PD;
    logic alive = 1'b1;
    logic dip = 1'b0;
    wire  SCLK, QUAL, STOP, CLK_OUT, READY, BOOST, PD_A;

    int   failures = 0;
    logic running = 1'b0;
    logic released_seen = 1'b0;
    int   qualified = 0;
    realtime clock_rise = -1s;
    realtime clock_fall = -1s;
    realtime gate_moved = -1s;
    realtime pd_a_rose = -1s;

    qual_source #(.HALF_PERIOD(HALF_PERIOD)) source (
        .PD_A, .BOOST, .alive, .dip, .SCLK, .QUAL, .STOP
    );

    xo_qual dut (.*);

    function automatic void fail(string message);
        failures++;
        $display("  FAIL at %0.2f ns: %s", $realtime, message);
    endfunction

    // Check every CLK_OUT pulse for width and for READY
    always @(CLK_OUT) begin
        if (CLK_OUT === 1'b1) begin
            if (clock_fall >= 0 && $realtime - clock_fall < HALF_PERIOD - 0.5ns)
                fail($sformatf("CLK_OUT low for only %0.2f ns", $realtime - clock_fall));
            if (PD_A === 1'b1)
                fail("CLK_OUT pulse while PD_A is high");
            clock_rise = $realtime;
        end else if (CLK_OUT === 1'b0) begin
            if (clock_rise >= 0 && $realtime - clock_rise < HALF_PERIOD - 0.5ns)
                fail($sformatf("CLK_OUT high for only %0.2f ns", $realtime - clock_rise));
            clock_fall = $realtime;
        end else if ($realtime > 1ns) begin
            fail("CLK_OUT is unknown");
        end
    end

    // Check that the gate's enable never moves just before SCLK rises
    // The latch closes on that edge, so an enable moving then can cut a runt.
    always @(dut.clock_gate.GATE) gate_moved = $realtime;

    always @(posedge SCLK)
        if (gate_moved > $realtime - GATE_SETUP)
            fail($sformatf("enable moved %0.2f ns before SCLK rose", $realtime - gate_moved));

    always @(posedge PD_A) pd_a_rose = $realtime;

    always @(posedge CLK_OUT) begin
        #(SETTLE);
        if (READY !== 1'b1)
            fail("CLK_OUT pulse without READY");
    end

    // Check each SCLK edge while powered up
    always @(posedge SCLK) if (running) begin
        if (!released_seen)
            qualified = (QUAL === 1'b1) ? qualified + 1 : 0;
        #(SETTLE);
        if (!running) begin
        end else if (!released_seen && CLK_OUT === 1'b1) begin
            released_seen = 1'b1;
            $display("  released at qualified edge %0d", qualified);
            if (qualified != RELEASE_EDGES)
                fail($sformatf("released at edge %0d, expected %0d", qualified, RELEASE_EDGES));
            if (READY !== 1'b1)
                fail("READY did not rise with CLK_OUT");
        end else if (released_seen) begin
            if (CLK_OUT !== 1'b1) fail("released clock missed a pulse");
            if (READY !== 1'b1) fail("READY fell while running");
            if (BOOST !== 1'b0) fail("BOOST rose after release");
            if (PD_A !== 1'b0) fail("PD_A rose while running");
        end else begin
            if (BOOST !== (qualified < BOOST_EDGES))
                fail($sformatf("BOOST = %b at qualified edge %0d", BOOST, qualified));
            if (READY !== 1'b0) fail("READY high before release");
            if (PD_A !== 1'b0) fail("PD_A high while counting");
        end
    end

    // Release PD and check the outputs that follow at once
    task automatic power_up(realtime held = 1us);
        #(held);
        qualified = 0;
        released_seen = 1'b0;
        running = 1'b1;
        PD = 1'b0;
        #(SETTLE);
        if (PD_A !== 1'b0) fail("PD_A did not fall with PD");
        if (BOOST !== 1'b1) fail("BOOST not high after PD fell");
        if (READY !== 1'b0 || CLK_OUT !== 1'b0) fail("clock out before qualification");
    endtask

    // Time PD_A against a limit
    // With SCLK running and the clock released, PD_A must wait for exactly two
    // falling edges, which is the synchroniser's depth.
    task automatic await_pd_a(realtime limit, string label, int falling_edges = -1);
        realtime raised_at;
        int      edges = 0;
        raised_at = $realtime;
        fork
            wait (PD_A === 1'b1);
            #(limit + 1ps);
            forever @(negedge SCLK) edges++;
        join_any
        disable fork;
        if (PD_A !== 1'b1) begin
            fail($sformatf("%s: PD_A not high within %0.1f ns", label, limit));
            wait (PD_A === 1'b1);
        end
        $display("  %s: PD_A after %0.2f ns, %0d falling edges", label, $realtime - raised_at, edges);
        if (falling_edges >= 0 && edges != falling_edges)
            fail($sformatf("%s: PD_A after %0d falling edges, expected %0d", label, edges, falling_edges));
        #(SETTLE);
        if (READY !== 1'b0) fail($sformatf("%s: READY high after PD_A", label));
        if (CLK_OUT !== 1'b0) fail($sformatf("%s: CLK_OUT high after PD_A", label));
    endtask

    // Raise PD and time PD_A
    task automatic power_down(realtime limit, string label, int falling_edges = -1);
        running = 1'b0;
        PD = 1'b1;
        await_pd_a(limit, label, falling_edges);
    endtask

    // Check that a loss holds with PD low
    // PD_A, READY, BOOST and CLK_OUT must not move until the next PD pulse.
    task automatic hold_lost(string label);
        if (PD_A !== 1'b1 || READY !== 1'b0 || BOOST !== 1'b0 || CLK_OUT !== 1'b0)
            fail($sformatf("%s: PD_A = %b, READY = %b, BOOST = %b, CLK_OUT = %b after the loss",
                           label, PD_A, READY, BOOST, CLK_OUT));
        fork
            #(LOSS_HOLD);
            @(PD_A or READY or BOOST or CLK_OUT)
                fail($sformatf("%s: the loss did not hold", label));
        join_any
        disable fork;
    endtask

    task automatic wait_release();
        fork
            wait (released_seen);
            #200us;
        join_any
        disable fork;
        if (!released_seen) fail("no release within 200 us");
    endtask

    // Stop the crystal after release, with SCLK high or low, then power down
    task automatic stop_crystal(bit high, string label);
        power_up();
        wait_release();
        if (high)
            @(posedge SCLK);
        else
            @(negedge SCLK);
        #10ns;
        running = 1'b0;
        alive = 1'b0;
        #200ns;
        power_down(DEAD_LIMIT, label);
        alive = 1'b1;
    endtask

    task automatic wait_qualified(int edges);
        fork
            wait (qualified == edges);
            #200us;
        join_any
        disable fork;
        if (qualified != edges) fail($sformatf("qualified edge %0d never came", edges));
    endtask

    // Drop QUAL while SCLK runs, after release
    task automatic drop_qual(realtime delay, string label);
        power_up();
        wait_release();
        repeat (3) @(posedge SCLK);
        #(delay);
        running = 1'b0;
        dip = 1'b1;
        await_pd_a(SAMPLED_LIMIT, label, 2);
        hold_lost(label);
        dip = 1'b0;
        PD = 1'b1;
    endtask

    // Stop the crystal after release with PD low, SCLK resting high or low
    // CLK_OUT must end low one time-out after the last SCLK edge, with no short pulse.
    // With QUAL first, QUAL falls while SCLK rests, so no falling edge can sample it.
    task automatic stop_sclk(bit high, realtime timeout, bit qual_first, realtime held, string label);
        realtime last_edge;
        PD = 1'b1;
        power_up(held);
        wait_release();
        source.stop_delay = timeout;
        if (qual_first)
            source.qual_loss = 100ns;
        if (high)
            @(posedge SCLK);
        else
            @(negedge SCLK);
        last_edge = $realtime;
        #10ns;
        running = 1'b0;
        alive = 1'b0;
        await_pd_a(timeout + 50ns, label);
        if (high) begin
            $display("  %s: CLK_OUT fell %0.2f ns after the last SCLK edge", label, clock_fall - last_edge);
            if (clock_fall < last_edge + timeout || clock_fall > last_edge + timeout + 10ns)
                fail($sformatf("%s: CLK_OUT fell %0.2f ns after the last edge, timer at %0.1f ns",
                               label, clock_fall - last_edge, timeout));
        end else if (clock_rise > last_edge) begin
            fail($sformatf("%s: CLK_OUT rose after SCLK stopped low", label));
        end
        if (pd_a_rose < last_edge + timeout || pd_a_rose > last_edge + timeout + 10ns)
            fail($sformatf("%s: PD_A rose %0.2f ns after the last edge, timer at %0.1f ns",
                           label, pd_a_rose - last_edge, timeout));
        hold_lost(label);
        alive = 1'b1;
        source.stop_delay = 500ns;
        source.qual_loss = 1500ns;
    endtask

    // Stop a bench that hangs
    initial begin
        #20ms;
        fail("bench did not finish within 20 ms");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // Power up with PD high
        #1;
        PD = 1'b1;
        #1us;
        $display("power-up: PD_A = %b, READY = %b, CLK_OUT = %b", PD_A, READY, CLK_OUT);
        if (PD_A !== 1'b1 || READY !== 1'b0 || CLK_OUT !== 1'b0) fail("wrong state at power-up");

        // Release, ride out a QUAL dip that spans one falling edge, then latch a
        // longer one as a loss and restart on a PD pulse
        $display("release");
        power_up();
        wait_release();
        repeat (20) @(posedge SCLK);
        $display("short QUAL dip after release");
        @(negedge SCLK);
        #20ns;
        dip = 1'b1;
        #40ns;
        dip = 1'b0;
        repeat (20) @(posedge SCLK);
        $display("QUAL dip after release");
        running = 1'b0;
        dip = 1'b1;
        await_pd_a(SAMPLED_LIMIT, "QUAL dip after release", 2);
        hold_lost("QUAL dip after release");
        #3us;
        dip = 1'b0;
        hold_lost("QUAL back after the loss");
        PD = 1'b1;
        power_up();
        wait_release();
        repeat (20) @(posedge SCLK);

        // Ignore a PD pulse too short to sample
        $display("short PD pulse");
        @(negedge SCLK);
        #5ns;
        PD = 1'b1;
        #20ns;
        PD = 1'b0;
        repeat (20) @(posedge SCLK);
        power_down(SAMPLED_LIMIT, "power-down after release", 2);

        // Restart the count on QUAL drops
        $display("QUAL drops mid-count");
        power_up();
        wait_qualified(600);
        dip = 1'b1;
        #2us;
        dip = 1'b0;
        wait_qualified(1040);
        dip = 1'b1;
        #1us;
        dip = 1'b0;
        wait_release();
        repeat (5) @(posedge SCLK);
        power_down(SAMPLED_LIMIT, "power-down after restarted count", 2);

        // Power down before release
        $display("power-down before release");
        power_up();
        wait_qualified(500);
        #7ns;
        power_down(AT_ONCE, "power-down while counting");
        power_up();
        wait_qualified(1040);
        #40ns;
        power_down(AT_ONCE, "power-down with boost off");

        // Step PD across one SCLK period
        $display("PD edge stepped over %0d positions", PD_STEPS);
        for (int step = 0; step < PD_STEPS; step++) begin
            power_up();
            wait_release();
            repeat (3) @(posedge SCLK);
            #(step * PERIOD / PD_STEPS + 0.3ns);
            power_down(SAMPLED_LIMIT, $sformatf("step %0d", step), 2);
        end

        // Drop QUAL across one SCLK period while SCLK runs
        $display("QUAL drop stepped over %0d positions", QUAL_STEPS);
        for (int step = 0; step < QUAL_STEPS; step++)
            drop_qual(step * PERIOD / QUAL_STEPS + 0.3ns, $sformatf("QUAL step %0d", step));

        // Stop SCLK with PD low, at both ends of the timer's range
        // A short PD pulse restarts as well as a long one.
        $display("SCLK stopped with PD low");
        stop_sclk(1'b1, STOP_LEAST, 1'b0, 1us, "stopped high, shortest time-out");
        stop_sclk(1'b1, STOP_MOST, 1'b1, 20ns, "stopped high, longest time-out, QUAL first");
        stop_sclk(1'b0, STOP_LEAST, 1'b1, 1us, "stopped low, shortest time-out, QUAL first");
        stop_sclk(1'b0, STOP_MOST, 1'b0, 20ns, "stopped low, longest time-out");
        PD = 1'b1;

        // Power down with a dead crystal
        $display("dead crystal");
        stop_crystal(1'b1, "SCLK stopped high");
        stop_crystal(1'b0, "SCLK stopped low");

        power_up();
        wait_release();
        @(posedge SCLK);
        #5ns;
        fork
            power_down(DEAD_LIMIT, "SCLK stopped just after PD");
            #5ns alive = 1'b0;
        join
        alive = 1'b1;

        #1us;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
