// Model self-check

`timescale 1ns / 1ps

module model_check;

    localparam real PI = 3.14159265358979;

    logic PD_A = 1'b1;
    logic BOOST = 1'b1;
    wire  SCLK, QUAL;
    int   failures = 0;

    xo_model model (.PD_A, .BOOST, .alive(1'b1), .dip(1'b0), .SCLK, .QUAL);

    task automatic expect_near(string name, real value, real expected, real tolerance);
        real error;
        error = value - expected;
        if (error < 0) error = -error;
        if (error > tolerance) begin
            failures++;
            $display("  FAIL %s = %g, expected %g", name, value, expected);
        end else begin
            $display("  %s = %g", name, value);
        end
    endtask

    initial begin
        real a1, a2, rate, expected_rate, rise, fall, next_rise, duty, period, crossed;

        wait (model.ready);
        $display("model check: small-signal figures");

        // Reach about 444 ohm with slow pins, 3.2 mS and C3 of 3.2 pF
        expect_near("rneg_run", model.rneg(0.0, 1'b0), 444.0, 1.5);
        expect_near("gm_factor_knee", model.gm_factor(0.1 * $sqrt(3.0), 0.1), 0.5, 1e-9);
        expect_near("period_ns", 1e9 / model.frequency, 62.5, 0.05);

        // Grow the envelope at the rate of its equation
        $display("model check: envelope growth");
        #1000;
        PD_A = 1'b0;
        #(model.bias_delay + 2000);
        a1 = model.amplitude;
        #10000;
        a2 = model.amplitude;
        rate = $ln(a2 / a1) / 10e-6;
        expected_rate = (model.rneg(0.0, 1'b1) - model.rm) / (2.0 * model.lm);
        expect_near("growth_rate", rate / expected_rate, 1.0, 0.005);

        // Slice with the duty that the offset sets
        $display("model check: slicer");
        wait (model.slicer_amp > 20.0 * model.offset);
        @(posedge SCLK) rise = $realtime;
        @(negedge SCLK) fall = $realtime;
        @(posedge SCLK) next_rise = $realtime;
        period = next_rise - rise;
        duty = (fall - rise) / period;
        expect_near("sclk_period_ns", period, 1e9 / model.frequency, 0.01);
        expect_near("sclk_duty", duty, 0.5 - $asin(model.offset / model.slicer_amp) / PI, 0.002);

        // Raise QUAL a rise time after the threshold
        $display("model check: QUAL");
        wait (model.slicer_amp >= model.qual_threshold);
        crossed = $realtime;
        wait (QUAL === 1'b1);
        expect_near("qual_rise_ns", $realtime - crossed, model.qual_rise, model.time_step + 0.01);

        // Cut everything with PD_A
        $display("model check: power-down");
        PD_A = 1'b1;
        #(3 * model.time_step);
        if (SCLK !== 1'b0 || QUAL !== 1'b0) begin
            failures++;
            $display("  FAIL SCLK = %b, QUAL = %b with PD_A high", SCLK, QUAL);
        end

        $display("model_failures = %0d", failures);
        $finish;
    end

endmodule
