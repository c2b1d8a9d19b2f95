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

    logic PD;
    logic alive = 1'b1;
    logic dip = 1'b0;
    wire  SCLK, QUAL, CLK_OUT, READY, BOOST, PD_A;

    int   failures = 0;
    logic running = 1'b0;
    logic released_seen = 1'b0;
    int   qualified = 0;
    realtime clock_rise = -1s;
    realtime clock_fall = -1s;

    qual_source #(.HALF_PERIOD(HALF_PERIOD)) source (
        .PD_A, .BOOST, .alive, .dip, .SCLK, .QUAL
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
    task automatic power_up();
        #1us;
        qualified = 0;
        released_seen = 1'b0;
        running = 1'b1;
        PD = 1'b0;
        #(SETTLE);
        if (PD_A !== 1'b0) fail("PD_A did not fall with PD");
        if (BOOST !== 1'b1) fail("BOOST not high after PD fell");
        if (READY !== 1'b0 || CLK_OUT !== 1'b0) fail("clock out before qualification");
    endtask

    // Raise PD and time PD_A against a limit
    // With SCLK running and the clock released, PD_A must wait for exactly two
    // falling edges, which is the synchroniser's depth.
    task automatic power_down(realtime limit, string label, int falling_edges = -1);
        realtime raised_at;
        int      edges = 0;
        running = 1'b0;
        raised_at = $realtime;
        PD = 1'b1;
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

    // Stop a bench that hangs
    initial begin
        #10ms;
        fail("bench did not finish within 10 ms");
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

        // Release and keep running through a QUAL dip
        $display("release");
        power_up();
        wait_release();
        repeat (20) @(posedge SCLK);
        $display("QUAL dip after release");
        dip = 1'b1;
        #3us;
        dip = 1'b0;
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
