// Qualifier reset test

`timescale 1ns / 1ps

module qual_reset_test;

    logic SCLK, QUAL, PD, STOP;
    wire  CLK_OUT, READY, BOOST, PD_A;
    int   unknown = 0;
    int   wrong = 0;

    xo_qual dut (.*);

    task automatic check(string name, logic value, logic expected);
        if ($isunknown(value)) begin
            unknown++;
            $display("  %s is unknown", name);
        end else if (value !== expected) begin
            wrong++;
            $display("  %s = %b, expected %b", name, value, expected);
        end else begin
            $display("  %s = %b", name, value);
        end
    endtask

    initial begin
        // Power up with PD high, SCLK stopped and QUAL low
        // Inputs are unknown until the supply is up at 1 ns. The timer's nodes start
        // discharged, which reads as a stopped SCLK.
        #1;
        PD = 1'b1;
        SCLK = 1'b0;
        QUAL = 1'b0;
        STOP = 1'b1;
        #500;

        $display("reset test at %0.0f ns", $realtime);
        check("CLK_OUT", CLK_OUT, 1'b0);
        check("READY", READY, 1'b0);
        check("BOOST", BOOST, 1'b0);
        check("PD_A", PD_A, 1'b1);

        $display("unknown_outputs = %0d", unknown);
        $display("reset_failures = %0d", wrong);
        $finish;
    end

endmodule
