* radiant_quartz top level

.subckt radiant_quartz VDD VSS IREF PD XIN XOUT CLK_OUT READY

* analog part, bias current returned straight to VSS
xanalog VDD VSS VSS IREF XIN XOUT BOOST PD_A SCLK QUAL STOP xo_analog

* qualifier
xqual VDD VSS SCLK QUAL PD STOP CLK_OUT READY BOOST PD_A xo_qual

.ends
