// Missing-edge timer model

`timescale 1ns / 1ps

module xo_edge_timer_model #(
    parameter bit  PRESET = 1'b0,
    parameter real STOP_HIGH = 0.0,
    parameter real STOP_LOW = 0.0
) (
    input  logic PD_A,
    input  logic SCLK,
    output logic STOP
);

    // Time-outs in ns after the last edge, by the level that SCLK rests at
    real timeout_high, timeout_low;
    logic ready = 1'b0;

    realtime edge_at = 0;
    logic    rose = 1'b0;
    logic    powered;

    assign powered = (PD_A === 1'b0);

    initial begin
        bit found_high, found_low;
        timeout_high = STOP_HIGH;
        timeout_low = STOP_LOW;
        if ($test$plusargs("figures_only")) begin
            timeout_high = 1e3;
            timeout_low = 1e3;
        end else begin
            found_high = $value$plusargs("stop_high=%g", timeout_high);
            found_low = $value$plusargs("stop_low=%g", timeout_low);
            if (!PRESET && !(found_high && found_low))
                $fatal(1, "xo_edge_timer_model: missing +stop_high or +stop_low");
        end
        ready = 1'b1;
    end

    // Clear on the first rising edge after power-up
    // Both timing nodes start discharged, so STOP is high from power-up and while
    // PD_A is high.
    initial STOP = 1'b1;

    always @(SCLK or powered) begin
        if (!powered) begin
            STOP = 1'b1;
            rose = 1'b0;
        end else begin
            if (SCLK === 1'b1)
                rose = 1'b1;
            if (rose)
                STOP = 1'b0;
            edge_at = $realtime;
        end
    end

    // Time out on a grid offset from SCLK's and QUAL's
    initial begin
        wait (ready);
        #0.001;
        forever begin
            #1;
            if (powered && rose && $realtime - edge_at >= (SCLK === 1'b1 ? timeout_high : timeout_low))
                STOP = 1'b1;
        end
    end

endmodule
