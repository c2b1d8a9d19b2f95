* radiant_quartz top level

.subckt radiant_quartz VDD VSS IREF PD XIN XOUT CLK_OUT READY

* analog core, bias current returned straight to VSS
xcore VDD VSS VSS IREF PD_A BOOST XIN XOUT VBP xo_core
xwires XIN XOUT VSS xo_pin_wires

* load capacitors
xcaps XIN XOUT VSS xo_caps

* slicer, missing-edge timer and qualifier
xslicer VDD VSS XIN VBP PD_A SCLK QUAL xo_slicer
xtimer VDD VSS SCLK VBP PD_A STOP xo_edge_timer
xqual VDD VSS SCLK QUAL PD STOP CLK_OUT READY BOOST PD_A xo_qual

.ends
