* Board parts around the macro

* Pad, ESD and board wiring on each crystal pin
.subckt xtal_pins xin xout vss
cpadin xin vss 2p
cwirein xin vss 0.5p
cpadout xout vss 2p
cwireout xout vss 0.5p
.ends

* 16 MHz crystal, Q of 50,000, 60 ohm motional arm
* The source in series with Cm charges it to vpre at the operating point and
* steps to zero at t = 1 ns, so the arm starts ringing with a motional current
* of vpre * w * Cm without a long start-up.
.subckt crystal xin xout params: vpre=0
c0 xin xout 3p
rm xin m1 60
lm m1 m2 29.84m
cm m2 m3 3.316f
vpre m3 xout pwl(0 {vpre} 1n 0)
.ends

* Bench reference: 5 uA returned to VDD with its leakage and capacitance
.subckt bench_iref vdd iref
iref vdd iref 5u
rref vdd iref 10meg
cref vdd iref 1p
.ends

* CLK_OUT load: a clock buffer input and 100 fF of wiring
.subckt clk_load clk vdd vss
xbuf clk vss vss vdd vdd nc sky130_fd_sc_hd__clkbuf_16
cwire clk vss 100f
.ends

* CLK_OUT load as capacitance: the clock buffer's input (7.4 fF in the kit's
* Liberty at tt) and 100 fF of wiring
.subckt clk_input_load clk vss
cbuf clk vss 7.4f
cwire clk vss 100f
.ends
