/* Hand-written gate netlist for the SPICE writer tests */

module tiny(CK, IN_B, IN_A, OUT);
  input CK;
  input IN_B;
  input IN_A;
  output OUT;
  wire [1:0] state;
  wire \gate[0] ;
  wire high;
  sky130_fd_sc_hd__conb_1 tie (
    .HI(high)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(\gate[0] ),
    .B(IN_B),
    .A(IN_A)
  );
  sky130_fd_sc_hd__dfrtp_1 flop (
    .Q(state[1]),
    .RESET_B(high),
    .D(\gate[0] ),
    .CLK(CK)
  );
  sky130_fd_sc_hd__a21oi_1 _2_ (.B1(1'b0), .A2(state[1]), .A1(IN_A), .Y(state[0]));
  assign OUT = state[0];
endmodule
