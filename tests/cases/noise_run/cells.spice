* flat core as extracted
.subckt xo_core VDD VSS VSSA IREF PD_A BOOST XIN XOUT VBP
X18 XOUT XIN xboost_sb VSS sky130_fd_pr__nfet_01v8 ad=1.57 pd=11.1 as=1.45 ps=10.29 w=10 l=0.5 mult=24 m=24
X158 XOUT XIN VSSA VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 mult=8 m=8
X249 XOUT XIN VSS sky130_fd_pr__res_high_po_0p35 l=500.01001
X112 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=1.59871k
.ends
.subckt xo_slicer VDD VSS XIN VBP PD_A SCLK QUAL
XCC XIN IN sky130_fd_pr__cap_mim_m3_1 w=39 l=39 mf=1 m=1
XMN1 O1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.75 w=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
