// Wake-up on the model

`timescale 1ns / 1ps

module wake_bench;

    localparam realtime T_RELEASE = 2us;
    localparam realtime T_LIMIT   = 5ms;

    logic PD;
    wire  SCLK, QUAL, STOP, CLK_OUT, READY, BOOST, PD_A;

    int      envelope = 0;
    string   envelope_path;
    realtime boost_off = -1;
    realtime qual_on = -1;
    realtime released = -1;
    real     release_amp = 0.0;

    xo_model model (.PD_A, .BOOST, .alive(1'b1), .dip(1'b0), .SCLK, .QUAL);

    xo_edge_timer_model timer (.PD_A, .SCLK, .STOP);

    xo_qual dut (.*);

    // Note the wake-up's milestones
    always @(posedge QUAL) if (qual_on < 0) qual_on = $realtime;
    always @(negedge BOOST) if (boost_off < 0 && $realtime > T_RELEASE) boost_off = $realtime;
    always @(posedge CLK_OUT)
        if (released < 0) begin
            released = $realtime;
            release_amp = model.amplitude;
        end

    // Write the envelope every microsecond
    initial begin
        if ($value$plusargs("envelope=%s", envelope_path)) begin
            envelope = $fopen(envelope_path, "w");
            if (envelope == 0) $fatal(1, "wake_bench: cannot write %s", envelope_path);
            $fdisplay(envelope, "time_us,xin_amp_v,boost,qual,ready");
        end
        wait (model.ready);
        forever begin
            if (envelope != 0)
                $fdisplay(envelope, "%0.3f,%0.6e,%0d,%0d,%0d", ($realtime - T_RELEASE) / 1000.0,
                          model.amplitude, BOOST === 1'b1, QUAL === 1'b1, READY === 1'b1);
            #1us;
        end
    end

    initial begin
        real w;
        wait (model.ready);

        // Report the small-signal figures
        $display("model_rneg_ohm = %0.4g", model.rneg(0.0, 1'b0));
        $display("model_rneg_boost_ohm = %0.4g", model.rneg(0.0, 1'b1));
        $display("model_freq_hz = %0.8g", model.frequency);
        $display("model_growth_us = %0.4g",
                 2e6 * model.lm / (model.rneg(0.0, 1'b1) - model.rm));
        if ($test$plusargs("figures_only")) $finish;

        // Power up with PD high, then release it and wait for the clock
        #1;
        PD = 1'b1;
        #(T_RELEASE - 1);
        PD = 1'b0;
        fork
            wait (released >= 0);
            #(T_LIMIT);
        join_any
        disable fork;
        #2us;

        if (released < 0) begin
            $display("wake_bench: no release within %0.1f ms", T_LIMIT / 1ms);
            $display("wake_ms = 999");
        end else begin
            $display("qual_ms = %0.4f", (qual_on - T_RELEASE) / 1ms);
            $display("boost_off_ms = %0.4f", (boost_off - T_RELEASE) / 1ms);
            $display("release_amp_mv = %0.4g", 1e3 * release_amp);
            $display("wake_ms = %0.4f", (released - T_RELEASE) / 1ms);
        end
        if (envelope != 0) $fclose(envelope);
        $finish;
    end

endmodule
