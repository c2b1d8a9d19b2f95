* Analog part of the macro

.subckt xo_analog VDD VSS VSSA IREF XIN XOUT BOOST PD_A SCLK QUAL STOP
xcore VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP xo_core
xcaps XIN XOUT VSS xo_caps
xslicer VDD VSS XIN VBP PD_A SCLK QUAL xo_slicer
xtimer VDD VSS SCLK VBP PD_A STOP xo_edge_timer
.ends
