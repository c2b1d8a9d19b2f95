v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up boost} -300 -500 0 0 0.4 0.4 {}
T {Three copies of M2 at the amplifier's
density, 750 uA while BOOST is high} 360 -340 0 0 0.2 0.2 {}
T {Three copies of M3, gates clamped to VDD
when BOOST is low so no current flows} 360 -190 0 0 0.2 0.2 {}
T {Three copies of M1, so XIN keeps its
self-bias point when the boost drops out} 60 -40 0 0 0.2 0.2 {}
T {Source switches, 40/0.15 a copy, drop
about 4 mV and cost about 5% of gm} 360 110 0 0 0.2 0.2 {}
T {Transmission gate passes VBPC at every
corner, clamp holds the cascode gates at VDD} 700 -420 0 0 0.2 0.2 {}
T {Minimum inverter for BOOST_B} 700 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -300 -330 0 0 {name=p4 lab=XIN}
C {devices/iopin.sym} -300 -300 0 0 {name=p5 lab=XOUT}
C {devices/iopin.sym} -300 -270 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} -300 -240 0 0 {name=p7 lab=VBPC}
C {devices/iopin.sym} -300 -210 0 0 {name=p8 lab=BOOST}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1B
L=0.5
W=80
nf=8
mult=3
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MSW
L=0.15
W=40
nf=4
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 0 1 {name=l5 lab=SB}
C {devices/lab_pin.sym} 280 150 0 0 {name=l6 lab=BOOST}
C {devices/lab_pin.sym} 320 180 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 320 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2B
L=0.5
W=400
nf=50
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=NB}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M3B
L=1
W=100
nf=10
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=VBPCB}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l15 lab=XOUT}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MNT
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=l17 lab=VBPC}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l18 lab=BOOST}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l19 lab=VBPCB}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPT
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l21 lab=VBPC}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 lab=BOOST_B}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l23 lab=VBPCB}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MPCL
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l26 lab=BOOST}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l27 lab=VBPCB}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l30 lab=BOOST}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l31 lab=BOOST_B}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNI
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l33 lab=BOOST_B}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=BOOST}
C {devices/lab_pin.sym} 720 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 lab=VSS}
