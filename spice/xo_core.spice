* Oscillator core

.subckt xo_core VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP
xbias VDD VSS IREF PD_A VBP VBPC VBN xo_bias
xamp VDD VSS VSSA XIN XOUT VBP VBPC PD_A xo_amp
xboost VDD VSS VSSA XIN XOUT VBP VBPC BOOST xo_boost

* Wire estimates until the core is drawn and extracted
cwxin XIN VSS 100f
cwxout XOUT VSS 100f
cwx XIN XOUT 10f
cwvbp VBP VSS 20f
cwvbpc VBPC VSS 10f
cwvbn VBN VSS 10f
.ends
