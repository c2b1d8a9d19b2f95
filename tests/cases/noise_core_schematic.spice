* hierarchical core as netlisted by xschem
.subckt xo_core VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP
xamp VDD VSS VSSA XIN XOUT VBP VBPC PD_A xo_amp
xboost VDD VSS VSSA XIN XOUT VBP VBPC BOOST xo_boost
.ends
.subckt xo_amp VDD VSS VSSA XIN XOUT VBP VBPC PD_A
XM1 XOUT XIN VSSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XRF XOUT XIN VSS sky130_fd_pr__res_high_po W=0.35 L=500 mult=1 m=1
.ends
.subckt xo_boost VDD VSS VSSA XIN XOUT VBP VBPC BOOST
XM1B XOUT XIN SB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=24
XSW SB BOOST VSSA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12
.ends
