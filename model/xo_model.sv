// Crystal envelope and slicer model

`timescale 1ns / 1ps

module xo_model #(
    parameter bit  PRESET = 1'b0,
    parameter real GM_RUN = 0.0,
    parameter real GM_WAKE = 0.0,
    parameter real KNEE_RUN = 0.0,
    parameter real KNEE_WAKE = 0.0,
    parameter real C1_RUN = 0.0,
    parameter real C2_RUN = 0.0,
    parameter real C3_RUN = 0.0,
    parameter real C1_WAKE = 0.0,
    parameter real C2_WAKE = 0.0,
    parameter real C3_WAKE = 0.0,
    parameter real RM = 0.0,
    parameter real LM = 0.0,
    parameter real CM = 0.0,
    parameter real C0 = 0.0,
    parameter real TIME_STEP = 0.0,
    parameter real BIAS_DELAY = 0.0,
    parameter real START_AMP = 0.0,
    parameter real OFFSET = 0.0,
    parameter real SLICER_DELAY = 0.0,
    parameter real QUAL_THRESHOLD = 0.0,
    parameter real QUAL_RISE = 0.0,
    parameter real QUAL_DROP = 0.0
) (
    input  logic PD_A,
    input  logic BOOST,
    input  logic alive,
    input  logic dip,
    output wire  SCLK,
    output logic QUAL
);

    localparam real PI = 3.14159265358979;

    // Block figures, in SI units except times in ns
    real gm_run, gm_wake;
    real knee_run, knee_wake;
    real c1_run, c2_run, c3_run;
    real c1_wake, c2_wake, c3_wake;
    real rm, lm, cm, c0;
    real bias_delay;
    real start_amp;
    real offset;
    real slicer_delay;
    real qual_threshold, qual_rise, qual_drop;
    real time_step;

    // Model state
    real     amplitude;
    real     slicer_amp;
    real     frequency;
    real     powered_at;
    real     above_for, below_for;
    logic    powered;
    logic    ready;

    assign powered = (PD_A === 1'b0);

    // Read one figure, or stop the run
    // A plusarg overrides the preset, so a view with presets can still be run at
    // another corner's figures.
    function automatic real figure(string name, real preset);
        real value;
        if ($value$plusargs({name, "=%g"}, value))
            return value;
        if (!PRESET) begin
            $display("xo_model: no +%s", name);
            $fatal(1, "xo_model: missing figure");
        end
        return preset;
    endfunction

    initial begin
        ready = 1'b0;
        gm_run = figure("gm_run", GM_RUN);
        gm_wake = figure("gm_wake", GM_WAKE);
        knee_run = figure("knee_run", KNEE_RUN);
        knee_wake = figure("knee_wake", KNEE_WAKE);
        c1_run = figure("c1_run", C1_RUN);
        c2_run = figure("c2_run", C2_RUN);
        c3_run = figure("c3_run", C3_RUN);
        c1_wake = figure("c1_wake", C1_WAKE);
        c2_wake = figure("c2_wake", C2_WAKE);
        c3_wake = figure("c3_wake", C3_WAKE);
        rm = figure("rm", RM);
        lm = figure("lm", LM);
        cm = figure("cm", CM);
        c0 = figure("c0", C0);
        time_step = figure("time_step", TIME_STEP);

        // Read the bias and slicer figures unless only Rneg is asked for
        if ($test$plusargs("figures_only")) begin
            bias_delay = 0.0;
            start_amp = 0.0;
            offset = 0.0;
            slicer_delay = 0.0;
            qual_threshold = 1.0;
            qual_rise = 0.0;
            qual_drop = 0.0;
        end else begin
            bias_delay = figure("bias_delay", BIAS_DELAY);
            start_amp = figure("start_amp", START_AMP);
            offset = figure("offset", OFFSET);
            slicer_delay = figure("slicer_delay", SLICER_DELAY);
            qual_threshold = figure("qual_threshold", QUAL_THRESHOLD);
            qual_rise = figure("qual_rise", QUAL_RISE);
            qual_drop = figure("qual_drop", QUAL_DROP);
        end
        frequency = oscillation_frequency(c1_run, c2_run, c3_run);
        ready = 1'b1;
    end

    // Large-signal fall of gm
    // The self-biased stage keeps its mean current, so at large swing the
    // fundamental current tends to a constant and gm falls as knee / A.
    function automatic real gm_factor(real amp, real knee);
        return 1.0 / $sqrt(1.0 + (amp / knee) ** 2);
    endfunction

    // Three-capacitor negative resistance
    function automatic real pierce_rneg(real gm, real c1, real c2, real c3, real w);
        real sum;
        sum = c1 * c2 + c1 * (c3 + c0) + c2 * (c3 + c0);
        return gm * c1 * c2 / ((gm * (c3 + c0)) ** 2 + (w * sum) ** 2);
    endfunction

    // Crystal pulled by its load
    function automatic real oscillation_frequency(real c1, real c2, real c3);
        real load;
        load = c3 + c0 + c1 * c2 / (c1 + c2);
        return $sqrt(1.0 + cm / load) / (2.0 * PI * $sqrt(lm * cm));
    endfunction

    // Negative resistance at an amplitude
    function automatic real rneg(real amp, logic boost);
        real w;
        w = 2.0 * PI * frequency;
        if (boost)
            return pierce_rneg(gm_wake * gm_factor(amp, knee_wake), c1_wake, c2_wake, c3_wake, w);
        else
            return pierce_rneg(gm_run * gm_factor(amp, knee_run), c1_run, c2_run, c3_run, w);
    endfunction

    // Grow the envelope
    // Before the bias has settled the amplifier gives no gain. Noise keeps the
    // crystal at start_amp, and an opened crystal has no swing.
    initial begin
        amplitude = 0.0;
        slicer_amp = 0.0;
        above_for = 0.0;
        below_for = 0.0;
        powered_at = 0.0;
        QUAL = 1'b0;
        wait (ready);
        amplitude = start_amp;
        #0.001;
        forever begin
            real gain;
            #(time_step);
            gain = 0.0;
            if (powered && $realtime - powered_at >= bias_delay)
                gain = rneg(amplitude, BOOST === 1'b1);
            amplitude = amplitude * $exp((gain - rm) / (2.0 * lm) * time_step * 1e-9);
            if (amplitude < start_amp)
                amplitude = start_amp;
            if (alive !== 1'b1)
                amplitude = 0.0;
            update_qual();
        end
    end

    always @(posedge powered) powered_at = $realtime;

    // Qualify the swing at the slicer
    // A dip leaves half the threshold at the slicer, so SCLK keeps running.
    task automatic update_qual();
        slicer_amp = amplitude;
        if (dip === 1'b1 && slicer_amp > qual_threshold / 2.0)
            slicer_amp = qual_threshold / 2.0;
        if (powered && slicer_amp >= qual_threshold) begin
            above_for = above_for + time_step;
            below_for = 0.0;
        end else begin
            below_for = below_for + time_step;
            above_for = 0.0;
        end
        if (!powered)
            QUAL = 1'b0;
        else if (above_for >= qual_rise)
            QUAL = 1'b1;
        else if (below_for >= qual_drop)
            QUAL = 1'b0;
    endtask

    // Slice the crystal phase
    // Edges fall on even picoseconds and QUAL moves on odd ones, so that the
    // qualifier and a bench read the same QUAL at an edge. Below the offset
    // the slicer input no longer crosses its trip point and SCLK rests.
    logic phase_level;
    logic sliced;

    initial begin
        real phase_time, high_time, duty, period;
        phase_level = 1'b0;
        wait (ready);
        period = 1e9 / frequency;
        phase_time = $realtime;
        forever begin
            if (powered && slicer_amp > (offset < 0 ? -offset : offset) * 1.0001) begin
                duty = 0.5 - $asin(offset / slicer_amp) / PI;
                high_time = period * duty;
                phase_time = phase_time + (phase_level ? high_time : period - high_time);
                if (even_ps(phase_time) > $realtime)
                    #(even_ps(phase_time) - $realtime);
                phase_level = ~phase_level;
            end else begin
                #(2.0 * time_step);
                phase_time = $realtime;
                if (!powered)
                    phase_level = 1'b0;
            end
        end
    end

    // Delay the edges through the slicer, which PD_A cuts at once
    initial sliced = 1'b0;
    always @(phase_level) sliced <= #(even_ps(slicer_delay)) phase_level;
    assign SCLK = powered & sliced;

    function automatic real even_ps(real time_ns);
        return 0.002 * $floor(time_ns / 0.002 + 0.5);
    endfunction

endmodule
