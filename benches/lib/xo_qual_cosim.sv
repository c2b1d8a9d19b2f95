// Qualifier logic for mixed-mode runs
`timescale 1ns/1ps

// ngspice maps the first node of each XSPICE list onto the top bit
module xo_qual_cosim (
    input  logic [2:0] in,
    output logic [3:0] out
);

    logic clk_out, ready, boost, pd_a;

    xo_qual logic_core (
        .SCLK    (in[2]),
        .QUAL    (in[1]),
        .PD      (in[0]),
        .CLK_OUT (clk_out),
        .READY   (ready),
        .BOOST   (boost),
        .PD_A    (pd_a)
    );

    // Export the clock gate's enable, so that the gate itself stays a kit cell
    assign out = {boost, pd_a, logic_core.released, ready};

endmodule
