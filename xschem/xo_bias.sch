v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core bias} -300 -700 0 0 0.4 0.4 {}
T {IREF diode at 16/4. The L = 4 copies sit at
a lower VDS and carry about 3% less, which is
cheaper than a reference cascode that would
have to stay on in power-down} -40 -620 0 0 0.2 0.2 {}
T {Five 1.6 mm res_high_po segments, 8 Mohm,
with 20 pF MIM give a 1.0 kHz corner at tt
and 1.25 kHz at ff_hot. The bench reference
couples VDD into IREF, this keeps it off VBN} 340 -620 0 0 0.2 0.2 {}
T {VBPC: LVT diode at about 4 uA, sized so that
M2 keeps 0.17 to 0.23 V of VSD across corners.
MNCS is narrow because its drain follows VDD
and its overlap capacitance would couple into VBN} -40 -300 0 0 0.2 0.2 {}
T {VBNC: wide-swing bias at about 4 uA. MNR at
a quarter of the unit width sets the copies'
VDS near 0.18 V, in saturation at every corner} 640 -300 0 0 0.2 0.2 {}
T {VBP: x5 NMOS copy into a PMOS diode of
5 units, 25 uA, ratio 10 to M2 for the
supply path through the NMOS copy. MNC1
is kept small because its drain junction
is VBP's main capacitance to ground} 1280 -300 0 0 0.2 0.2 {}
T {Bypass caps go to VDD so VBP and VBPC
follow the supply} 1280 20 0 0 0.2 0.2 {}
T {Power-down pulls VBP and VBPC to VDD
and VBNC to VSS. The IREF diode and
its filter stay on} -40 20 0 0 0.2 0.2 {}
T {Wake-up filter bypass. MNBY shorts the filter
while PD_A is high and for about 10 us after it
falls, while a 66 nA sink discharges CDLY. The
mirror gates then settle from the IREF diode in
under 1 us instead of the filter's 160 us} 1800 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -620 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -590 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -300 -530 0 0 {name=p4 lab=PD_A}
C {devices/iopin.sym} -300 -500 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -300 -470 0 0 {name=p6 lab=VBPC}
C {devices/iopin.sym} -300 -440 0 0 {name=p7 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -370 0 0 {name=MN0
L=4
W=16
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
C {devices/lab_pin.sym} 20 -400 0 1 {name=l5 lab=IREF}
C {devices/lab_pin.sym} -20 -370 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 340 -450 0 0 {name=RFL1
W=0.35
L=1600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 340 -420 0 1 {name=l10 lab=F1}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -450 0 0 {name=RFL2
W=0.35
L=1600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -480 0 1 {name=l12 lab=F1}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l13 lab=F2}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -450 0 0 {name=RFL3
W=0.35
L=1600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -480 0 1 {name=l15 lab=F2}
C {devices/lab_pin.sym} 540 -420 0 1 {name=l16 lab=F3}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 -450 0 0 {name=RFL4
W=0.35
L=1600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -480 0 1 {name=l18 lab=F3}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l19 lab=F4}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 -450 0 0 {name=RFL5
W=0.35
L=1600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -480 0 1 {name=l21 lab=F4}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -450 0 0 {name=CFL model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 860 -480 0 1 {name=l24 lab=VBN}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPBC
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l27 lab=VBPC}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l28 lab=VBPC}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNSW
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l31 lab=PD_B}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l32 lab=XS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNCS
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l34 lab=XS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l36 lab=XS2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNS
L=4
W=16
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l38 lab=XS2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l39 lab=VBN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -200 0 0 {name=MPBN
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 660 -230 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l43 lab=VBPC}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l44 lab=VBNC}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -100 0 0 {name=MNCR
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l46 lab=VBNC}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l47 lab=VBNC}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l48 lab=XR}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNR
L=4
W=4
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l50 lab=XR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l51 lab=VBNC}
C {devices/lab_pin.sym} 660 30 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MNPD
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
C {devices/lab_pin.sym} 860 -130 0 1 {name=l54 lab=VBNC}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l55 lab=PD_A}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 0 {name=MP1
L=0.5
W=40
nf=5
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
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l60 lab=P1}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -100 0 0 {name=MPC1
L=1
W=10
nf=1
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
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l62 lab=P1}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l63 lab=VBPC}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l64 lab=VBP}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=MNC1
L=1
W=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l66 lab=VBP}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l67 lab=VBNC}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l68 lab=X1}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MN1
L=4
W=16
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l70 lab=X1}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l71 lab=VBN}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -150 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 0 0 {name=CBPC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -180 0 1 {name=l76 lab=VBPC}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPI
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l79 lab=PD_A}
C {devices/lab_pin.sym} 20 280 0 1 {name=l80 lab=PD_B}
C {devices/lab_pin.sym} 20 250 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MNI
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
C {devices/lab_pin.sym} 20 320 0 1 {name=l82 lab=PD_B}
C {devices/lab_pin.sym} -20 350 0 0 {name=l83 lab=PD_A}
C {devices/lab_pin.sym} 20 380 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPUP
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
C {devices/lab_pin.sym} 320 220 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l87 lab=PD_B}
C {devices/lab_pin.sym} 320 280 0 1 {name=l88 lab=VBP}
C {devices/lab_pin.sym} 320 250 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=MPUC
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
C {devices/lab_pin.sym} 520 220 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 480 250 0 0 {name=l91 lab=PD_B}
C {devices/lab_pin.sym} 520 280 0 1 {name=l92 lab=VBPC}
C {devices/lab_pin.sym} 520 250 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPD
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
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l95 lab=PD_B}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l96 lab=DLY}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MNDS
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l98 lab=DLY}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l99 lab=PD_B}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l100 lab=DS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNDC
L=8
W=0.42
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l102 lab=DS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l103 lab=VBN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPD1
L=1
W=0.42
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
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l107 lab=DLY}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l108 lab=DLYB}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MND1
L=1
W=0.42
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
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l110 lab=DLYB}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l111 lab=DLY}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MPD2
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
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l115 lab=DLYB}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l116 lab=BYP}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MND2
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
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l118 lab=BYP}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l119 lab=DLYB}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=MNBY
L=0.15
W=2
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
C {devices/lab_pin.sym} 2120 20 0 1 {name=l122 lab=IREF}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l123 lab=BYP}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l124 lab=VBN}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -50 0 0 {name=CDLY model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -80 0 1 {name=l126 lab=DLY}
C {devices/lab_pin.sym} 1950 -20 0 1 {name=l127 lab=VSS}
