* hand analysis test netlist: schematic core in its levels
.subckt xo_core VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP
xamp VDD VSS VSSA XIN XOUT VBP VBPC PD_A xo_amp
xboost VDD VSS VSSA XIN XOUT VBP VBPC BOOST xo_boost
.ends
.subckt xo_amp VDD VSS VSSA XIN XOUT VBP VBPC PD_A
XM1 XOUT XIN VSSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XM2 N2 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=50 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XM3 XOUT VBPC N2 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XRF XIN XOUT VSS sky130_fd_pr__res_high_po W=0.35 L=500 mult=1 m=1
XMPDI XIN PD_A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=1 as=1 pd=1 ps=1 mult=1 m=1
.ends
.subckt xo_boost VDD VSS VSSA XIN XOUT VBP VBPC BOOST
XM1B XOUT XIN SB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=1 as=1 pd=1 ps=1 mult=3 m=3
XMSW SB BOOST VSSA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=1 as=1 pd=1 ps=1 mult=3 m=3
XM2B NB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=50 ad=1 as=1 pd=1 ps=1 mult=3 m=3
XM3B XOUT VBPCB NB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=1 as=1 pd=1 ps=1 mult=3 m=3
.ends
.subckt xo_slicer VDD VSS XIN VBP PD_A SCLK QUAL
XMP1 O1 IN RAIL RAIL sky130_fd_pr__pfet_01v8_lvt L=0.75 W=48 nf=6 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XMN1 O1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=48 nf=6 ad=1 as=1 pd=1 ps=1 mult=1 m=1
.ends
