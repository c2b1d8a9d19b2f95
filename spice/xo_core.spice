* Oscillator core

.subckt xo_core VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP
xbias VDD VSS IREF PD_A VBP VBPC VBN xo_bias
xamp VDD VSS VSSA XIN XOUT VBP VBPC PD_A xo_amp
xboost VDD VSS VSSA XIN XOUT VBP VBPC BOOST xo_boost
.ends
