v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load capacitors} 0 -200 0 0 0.4 0.4 {}
T {8 x 30x30 um = 14.5 pF; with pad, ESD, board
wiring and devices each pin totals 18 pF at tt} 240 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p1 lab=XIN}
C {devices/iopin.sym} 0 -90 0 0 {name=p2 lab=XOUT}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
