v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sustaining amplifier} -300 -500 0 0 0.4 0.4 {}
T {50 units of the VBP contract (8/0.5 at 5 uA),
250 uA, VSD near 0.2 V from the VBPC cascode} 360 -340 0 0 0.2 0.2 {}
T {LVT cascode, so M2 and M3 fit under 1.62 V
at ss_cold. L = 1 holds M2's VSD when VDD
moves, which the supply row needs} 360 -190 0 0 0.2 0.2 {}
T {80/0.5 in 8 fingers gives about 3.4 mS
at 250 uA, ss_hot, against a 2.7 mS floor} 60 -40 0 0 0.2 0.2 {}
T {500 k self-bias, about 1% of Rneg lost
and Rf C1 near 9 us} 640 -190 0 0 0.2 0.2 {}
T {Power-down clamps, minimum size so the
pins see little drain capacitance} 360 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -300 -330 0 0 {name=p4 lab=XIN}
C {devices/iopin.sym} -300 -300 0 0 {name=p5 lab=XOUT}
C {devices/iopin.sym} -300 -270 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} -300 -240 0 0 {name=p7 lab=VBPC}
C {devices/iopin.sym} -300 -210 0 0 {name=p8 lab=PD_A}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=XOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=XIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2
L=0.5
W=400
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=N2}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M3
L=1
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l9 lab=N2}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l10 lab=VBPC}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l11 lab=XOUT}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 600 -150 0 0 {name=RF
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l13 lab=XOUT}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l14 lab=XIN}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MPDI
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=XIN}
C {devices/lab_pin.sym} 280 150 0 0 {name=l17 lab=PD_A}
C {devices/lab_pin.sym} 320 180 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MPDO
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 120 0 1 {name=l20 lab=XOUT}
C {devices/lab_pin.sym} 580 150 0 0 {name=l21 lab=PD_A}
C {devices/lab_pin.sym} 620 180 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l23 lab=VSS}
