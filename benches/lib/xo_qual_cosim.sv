// Qualifier logic for mixed-mode runs
`timescale 1ns/1ps

// ngspice maps the first node of each XSPICE list onto the top bit
module xo_qual_cosim (
    input  logic [3:0] in,
    output logic [3:0] out
);

    logic clk_out, ready, boost, pd_a;

    xo_qual logic_core (
        .SCLK    (in[3]),
        .QUAL    (in[2]),
        .PD      (in[1]),
        .STOP    (in[0]),
        .CLK_OUT (clk_out),
        .READY   (ready),
        .BOOST   (boost),
        .PD_A    (pd_a)
    );

    // Export the clock gate's enable, so that the gate and the CLK_OUT driver stay kit cells
    assign out = {boost, pd_a, logic_core.released, ready};

endmodule
