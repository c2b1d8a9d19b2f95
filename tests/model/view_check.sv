// Macro view check

`timescale 1ns / 1ps

module view_check;

    `include "radiant_quartz_tt.svh"

    localparam real     PI = 3.14159265358979;
    localparam real     PERIOD = 62.5;
    localparam real     PERIOD_TOLERANCE = 0.01;
    localparam real     DUTY_MARGIN = 0.002;
    localparam real     SHORTEST_PHASE = 0.9 * PERIOD / 2.0;
    localparam real     WAKE_TOLERANCE = 0.02;
    localparam realtime SETTLE = 5ns;
    localparam realtime RUN_TIME = 20us;
    localparam realtime HOLD_TIME = 20us;
    localparam int      SHOWN_FAILURES = 20;

    wire  VDD = 1'b1;
    wire  VSS = 1'b0;
    wire  IREF, XIN, XOUT, CLK_OUT, READY;
    logic PD;

    int      failures = 0;
    int      cycles = 0;
    logic    measuring = 1'b0;
    realtime rise_at = -1;
    realtime fall_at = -1;
    real     duty_spread;
    real     shortest_period, longest_period, least_duty, greatest_duty;

    radiant_quartz macro (.VDD, .VSS, .IREF, .PD, .XIN, .XOUT, .CLK_OUT, .READY);

    // Report a failure, printing only the first few of a flood
    function automatic void fail(string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("  FAIL at %0.3f us: %s", $realtime / 1us, message);
        else if (failures == SHOWN_FAILURES + 1)
            $display("  further failures are counted, not printed");
    endfunction

    // Check each running cycle's period and duty
    // The duty at a swing A is 0.5 - asin(offset / A) / pi, and CLK_OUT runs only
    // at swings above the qualifier's threshold, which bounds the spread.
    function automatic void check_cycle(real period, real high);
        real duty;
        duty = high / period;
        cycles++;
        if (period < shortest_period) shortest_period = period;
        if (period > longest_period) longest_period = period;
        if (duty < least_duty) least_duty = duty;
        if (duty > greatest_duty) greatest_duty = duty;
        if (period < PERIOD * (1.0 - PERIOD_TOLERANCE) || period > PERIOD * (1.0 + PERIOD_TOLERANCE))
            fail($sformatf("CLK_OUT period %0.3f ns", period));
        if (duty < 0.5 - duty_spread - DUTY_MARGIN || duty > 0.5 + duty_spread + DUTY_MARGIN)
            fail($sformatf("CLK_OUT duty %0.4f", duty));
    endfunction

    // Check every CLK_OUT phase for width
    always @(CLK_OUT) begin
        if (CLK_OUT === 1'b1) begin
            if (fall_at >= 0 && $realtime - fall_at < SHORTEST_PHASE)
                fail($sformatf("CLK_OUT low for only %0.2f ns", $realtime - fall_at));
            if (measuring && rise_at >= 0 && fall_at > rise_at)
                check_cycle($realtime - rise_at, fall_at - rise_at);
            rise_at = $realtime;
        end else if (CLK_OUT === 1'b0) begin
            if (rise_at >= 0 && $realtime - rise_at < SHORTEST_PHASE)
                fail($sformatf("CLK_OUT high for only %0.2f ns", $realtime - rise_at));
            fall_at = $realtime;
        end else if ($realtime > 1ns) begin
            fail("CLK_OUT is unknown");
        end
    end

    // Check that every pulse comes with READY
    always @(posedge CLK_OUT) begin
        #(SETTLE);
        if (READY !== 1'b1) fail("CLK_OUT pulse without READY");
    end

    always @(posedge READY)
        if (PD !== 1'b0) fail("READY rose with PD high");

    // Release PD and time READY
    // The view runs the model on the figures that gave WAKE_TIME on the wake bench,
    // so only the phase of PD against the model's time step differs and the times
    // agree to a few SCLK periods. From rest, 2% either way catches a wrong figure
    // or a READY that skips qualification. A crystal still ringing wakes sooner.
    task automatic wake_up(string label, bit from_rest);
        realtime released_at, wake;
        released_at = $realtime;
        PD = 1'b0;
        fork
            wait (READY === 1'b1);
            #(2.0 * WAKE_TIME);
        join_any
        disable fork;
        if (READY !== 1'b1) begin
            fail($sformatf("%s: no READY within %0.3f ms", label, 2.0 * WAKE_TIME / 1ms));
            return;
        end
        wake = $realtime - released_at;
        $display("  READY %0.4f ms after PD fell, wake bench %0.4f ms", wake / 1ms, WAKE_TIME / 1ms);
        if (wake > (1.0 + WAKE_TOLERANCE) * WAKE_TIME)
            fail($sformatf("%s: READY late", label));
        if (from_rest && wake < (1.0 - WAKE_TOLERANCE) * WAKE_TIME)
            fail($sformatf("%s: READY early", label));
    endtask

    // Measure CLK_OUT while READY holds
    task automatic run_clock();
        cycles = 0;
        shortest_period = 1e9;
        longest_period = 0.0;
        least_duty = 1.0;
        greatest_duty = 0.0;
        measuring = 1'b1;
        fork
            #(RUN_TIME);
            @(negedge READY) fail("READY fell with PD low");
        join_any
        disable fork;
        measuring = 1'b0;
        $display("  %0d cycles, period %0.3f to %0.3f ns, duty %0.4f to %0.4f",
                 cycles, shortest_period, longest_period, least_duty, greatest_duty);
        if (cycles < 0.9 * RUN_TIME / PERIOD)
            fail($sformatf("only %0d CLK_OUT cycles in %0.0f us", cycles, RUN_TIME / 1us));
    endtask

    // Raise PD inside a phase and check the stop
    // PD is sampled on two falling edges, so READY falls within three periods.
    task automatic power_down(bit in_high);
        realtime raised_at;
        if (in_high)
            @(posedge CLK_OUT);
        else
            @(negedge CLK_OUT);
        #10;
        raised_at = $realtime;
        PD = 1'b1;
        fork
            wait (READY === 1'b0);
            #(3.0 * PERIOD);
        join_any
        disable fork;
        if (READY !== 1'b0) fail("READY high three periods after PD rose");
        #(SETTLE);
        $display("  READY fell %0.1f ns after PD, last CLK_OUT fall %0.1f ns after PD",
                 $realtime - SETTLE - raised_at, fall_at - raised_at);
        if (CLK_OUT !== 1'b0) fail("CLK_OUT high after READY fell");
        fork
            #(HOLD_TIME);
            @(CLK_OUT or READY) fail("CLK_OUT or READY moved with PD high");
        join_any
        disable fork;
    endtask

    // Stop a bench that hangs
    initial begin
        #(3.0 * WAKE_TIME + 1ms);
        fail("bench did not finish");
        $display("view_failures = %0d", failures);
        $finish;
    end

    initial begin
        duty_spread = $asin((OFFSET < 0 ? -OFFSET : OFFSET) / QUAL_THRESHOLD) / PI;
        $display("view check: wake %0.4f ms, duty 0.5 +/- %0.4f, period %0.1f ns +/- %0.0f%%",
                 WAKE_TIME / 1ms, duty_spread + DUTY_MARGIN, PERIOD, 100 * PERIOD_TOLERANCE);

        // Raise PD after time zero, so the qualifier's resets see an edge
        $display("view check: power-up with PD high");
        #1;
        PD = 1'b1;
        #2us;
        if (READY !== 1'b0 || CLK_OUT !== 1'b0)
            fail($sformatf("READY = %b, CLK_OUT = %b at power-up", READY, CLK_OUT));

        $display("view check: wake-up from rest");
        wake_up("first wake-up", 1'b1);
        run_clock();

        $display("view check: power-down in a high phase");
        power_down(1'b1);

        $display("view check: wake-up with the crystal still ringing");
        wake_up("second wake-up", 1'b0);
        run_clock();

        $display("view check: power-down in a low phase");
        power_down(1'b0);

        $display("view_failures = %0d", failures);
        $finish;
    end

endmodule
