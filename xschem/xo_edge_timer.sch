v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Missing-edge timer} -400 -660 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=SCLK}
C {devices/iopin.sym} -400 -470 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=PD_A}
C {devices/iopin.sym} -400 -410 0 0 {name=p6 lab=STOP}
T {TH is charged to VDD while SCLK is low and TL while it is high.
Each is drained at about 90 nA in the other phase, and STOP rises
when either falls past its inverter's trip. Nodes that start at VSS
read as stopped, so STOP is high from power-up and in power-down} -100 -660 0 0 0.2 0.2 {}
T {L 4 W 0.42 on VBP, as QUAL's recharge:
about 90 nA, mirrored 1:1 into both sinks} -100 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MCB
L=4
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=NB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNB
L=4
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VSS}
T {Reset pair at L 0.5: off while PD_A is high,
so it never fights the preset, and long
enough to leak under a nanoamp at ff_hot} -100 -280 0 0 0.2 0.2 {}
T {3.5 x 3.5 um MIM, the device loads and about
10 fF of drawn wiring, about 55 fF, drained
from VDD to the trip at 90 nA: 0.4 to 0.9 us
over the corners} 360 -280 0 0 0.2 0.2 {}
T {Preset to VSS
with PD_A high} 560 -260 0 0 0.2 0.2 {}
T {Past the trip HB switches in an eight-fold
sink copy, so the node leaves the inverter trip
nine times faster. Being a mirror copy, it can
never hold the node against the reset pair} 760 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MRH1
L=0.5
W=2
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=SCLK}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 lab=RH}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MRH2
L=0.5
W=2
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
C {devices/lab_pin.sym} 220 -180 0 1 {name=l13 lab=RH}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l14 lab=PD_A}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l15 lab=TH}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MSH
L=4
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l17 lab=TH}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MZH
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l21 lab=TH}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l22 lab=PD_A}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MFH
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
C {devices/lab_pin.sym} 820 -180 0 1 {name=l25 lab=TH}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l26 lab=HB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l27 lab=FH}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MGH
L=4
W=3.36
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
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l29 lab=FH}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=CTH model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l33 lab=TH}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MRL1
L=0.5
W=2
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l36 lab=SCLKB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l37 lab=RL}
C {devices/lab_pin.sym} 20 100 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MRL2
L=0.5
W=2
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
C {devices/lab_pin.sym} 220 70 0 1 {name=l39 lab=RL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l40 lab=PD_A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l41 lab=TL}
C {devices/lab_pin.sym} 220 100 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MSL
L=4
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l43 lab=TL}
C {devices/lab_pin.sym} 380 100 0 0 {name=l44 lab=NB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MZL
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
C {devices/lab_pin.sym} 620 70 0 1 {name=l47 lab=TL}
C {devices/lab_pin.sym} 580 100 0 0 {name=l48 lab=PD_A}
C {devices/lab_pin.sym} 620 130 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MFL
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
C {devices/lab_pin.sym} 820 70 0 1 {name=l51 lab=TL}
C {devices/lab_pin.sym} 780 100 0 0 {name=l52 lab=LB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l53 lab=FL}
C {devices/lab_pin.sym} 820 100 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MGL
L=4
W=3.36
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=l55 lab=FL}
C {devices/lab_pin.sym} 980 100 0 0 {name=l56 lab=NB}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CTL model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l59 lab=TL}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l60 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 350 0 0 {name=xsinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 350 0 0 {name=l61 lab=SCLK}
C {devices/lab_pin.sym} 40 350 0 1 {name=l62 lab=SCLKB}
C {sky130_stdcells/inv_1.sym} 200 350 0 0 {name=xhinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 350 0 0 {name=l63 lab=TH}
C {devices/lab_pin.sym} 240 350 0 1 {name=l64 lab=HB}
C {sky130_stdcells/inv_1.sym} 400 350 0 0 {name=xlinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 350 0 0 {name=l65 lab=TL}
C {devices/lab_pin.sym} 440 350 0 1 {name=l66 lab=LB}
C {sky130_stdcells/nor2_1.sym} 600 350 0 0 {name=xrun VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 330 0 0 {name=l67 lab=HB}
C {devices/lab_pin.sym} 540 370 0 0 {name=l68 lab=LB}
C {devices/lab_pin.sym} 660 350 0 1 {name=l69 lab=RUN}
T {STOP from an inv_4: with a weaker driver's slower
edge CLK_OUT fell just before STOP crossed mid-rail} 760 420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 350 0 0 {name=xstop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 350 0 0 {name=l70 lab=RUN}
C {devices/lab_pin.sym} 840 350 0 1 {name=l71 lab=STOP}
