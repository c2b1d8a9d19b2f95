* hand analysis test netlist: extracted core and schematic slicer
.subckt xo_core VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP
X0 VDD VBP xboost_nb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5 mult=300 m=300
X2 xamp_n2 vbpc XOUT VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 mult=10 m=10
X9 xamp_n2 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5 mult=100 m=100
X10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.435 as=25.7932 ps=191.224 w=4 l=0.5 mult=10 m=10
X17 VSSA BOOST xboost_sb VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15 mult=12 m=12
X18 XOUT XIN xboost_sb VSS sky130_fd_pr__nfet_01v8 ad=1.57083 pd=11.1475 as=1.45 ps=10.29 w=10 l=0.5 mult=24 m=24
X26 xboost_nb xboost_vbpcb XOUT VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.54667 ps=10.976 w=10 l=1 mult=30 m=30
X109 VDD BOOST xboost_vbpcb VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X158 XOUT XIN VSSA VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 mult=8 m=8
X249 XOUT XIN VSS sky130_fd_pr__res_high_po_0p35 l=500.01001
Cw6 BOOST XIN 3.00464e-15
.ends
* xo_slicer
.subckt xo_slicer VDD VSS XIN VBP PD_A SCLK QUAL
XCC XIN IN sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
XMP1 O1 IN RAIL RAIL sky130_fd_pr__pfet_01v8_lvt L=0.75 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 O1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPQ OQ INQ RAIL RAIL sky130_fd_pr__pfet_01v8_lvt L=0.75 W=48 nf=6 ad=0 as=0 pd=0 ps=0 mult=1 m=1
xlinv LA VSS VSS VDD VDD LAB sky130_fd_sc_hd__inv_1
.ends xo_slicer
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
