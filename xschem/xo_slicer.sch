v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock slicer and swing qualifier} -400 -860 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -640 0 0 {name=p3 lab=XIN}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=PD_A}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=SCLK}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=QUAL}
T {Six 5 uA units of the VBP contract feed the rail,\nso the qualifier's first stage has the gm that keeps\nits threshold near the offset. The switch sits on the\ndrain side, so power-down leaves two off devices} -100 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MSRC
L=0.5
W=48
nf=6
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=RSW}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MSW
L=0.15
W=4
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=l5 lab=RSW}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 lab=PD_A}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l7 lab=RAIL}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MRPD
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
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 lab=RAIL}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=PD_A}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=VSS}
T {3.2 pF to VSS holds the trip point off\nVDD and supplies the edge current} 640 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CRAIL model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l13 lab=RAIL}
T {2.5 k and 10 pF damp the rail's resonance near\n20 MHz at tt and 14.5 MHz at ss_hot, which would\ncost 30 ohm of Rneg. CRAIL stays on the rail itself\nto supply the edge current, or the duty moves} 780 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -600 0 0 {name=RDAMP
W=0.35
L=2.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -630 0 0 {name=l300 lab=RAIL}
C {devices/lab_pin.sym} 760 -570 0 0 {name=l301 lab=RDAMP}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -600 0 0 {name=CDAMP model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l303 lab=RDAMP}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l14 lab=VSS}
T {Cc 3 pF with Rb 50k puts the high-pass\ncorner near 1 MHz} -100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CC model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l16 lab=XIN}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RB
W=0.35
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l17 lab=IN}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l19 lab=VSS}
T {Replica, slicer and qualifier stages use one lvt finger\nof W 8 L 0.75. The area holds the trip mismatch near\n1 mV sigma. Pmos wells sit on RAIL so that the trip ignores VDD} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPR
L=0.75
W=96
nf=12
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l20 lab=RAIL}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=REF}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l22 lab=REF}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l23 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MNR
L=0.75
W=96
nf=12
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l24 lab=REF}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l25 lab=REF}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP1
L=0.75
W=48
nf=6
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l28 lab=RAIL}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l29 lab=IN}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l30 lab=O1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l31 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=MN1
L=0.75
W=48
nf=6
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l32 lab=O1}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l33 lab=IN}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l35 lab=VSS}
T {One whole finger, since a narrow stage\ntrips 20 mV off the replica} 760 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MP2
L=0.75
W=8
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l36 lab=RAIL}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l37 lab=O1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l38 lab=O2}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l39 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=MN2
L=0.75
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
C {devices/lab_pin.sym} 820 -180 0 1 {name=l40 lab=O2}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l41 lab=O1}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l43 lab=VSS}
T {O3 and O4 drive the level shift in turn:\nO3 opens the mirror side before O4 frees\nthe output. Lvt at L 0.5 keeps drive at a\n0.55 V rail, where short lvt nfets are weak.} 960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l44 lab=RAIL}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l45 lab=O2}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l46 lab=O3}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l47 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=MN3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l48 lab=O3}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l49 lab=O2}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l52 lab=RAIL}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l53 lab=O3}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l54 lab=O4}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l55 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=MN4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l56 lab=O4}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l57 lab=O3}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l59 lab=VSS}
T {Mirror level shift to VDD. Both output edges are set by\nthe 10 uA tails, not by a latch fighting the rail-level\ngates, so they match at either skew and any rail from\n0.55 to 1.2 V. MPY is 1.5 times MPX to cancel the\nmirror's settling} -100 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MLSP
L=0.5
W=8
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
C {devices/lab_pin.sym} 20 20 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} -20 50 0 0 {name=l61 lab=VBP}
C {devices/lab_pin.sym} 20 80 0 1 {name=l62 lab=LBN}
C {devices/lab_pin.sym} 20 50 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MLSN
L=1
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l64 lab=LBN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l65 lab=LBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 50 0 0 {name=MPX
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 20 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 180 50 0 0 {name=l69 lab=LX}
C {devices/lab_pin.sym} 220 80 0 1 {name=l70 lab=LX}
C {devices/lab_pin.sym} 220 50 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MSA
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l72 lab=LX}
C {devices/lab_pin.sym} 180 200 0 0 {name=l73 lab=O3}
C {devices/lab_pin.sym} 220 230 0 1 {name=l74 lab=TA}
C {devices/lab_pin.sym} 220 200 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MTA
L=1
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
C {devices/lab_pin.sym} 220 320 0 1 {name=l76 lab=TA}
C {devices/lab_pin.sym} 180 350 0 0 {name=l77 lab=LBN}
C {devices/lab_pin.sym} 220 380 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 220 350 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 50 0 0 {name=MPY
L=0.5
W=3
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
C {devices/lab_pin.sym} 420 20 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 380 50 0 0 {name=l81 lab=LX}
C {devices/lab_pin.sym} 420 80 0 1 {name=l82 lab=LA}
C {devices/lab_pin.sym} 420 50 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MSB
L=0.5
W=8
nf=2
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l84 lab=LA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l85 lab=O4}
C {devices/lab_pin.sym} 420 230 0 1 {name=l86 lab=TB}
C {devices/lab_pin.sym} 420 200 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MTB
L=1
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
C {devices/lab_pin.sym} 420 320 0 1 {name=l88 lab=TB}
C {devices/lab_pin.sym} 380 350 0 0 {name=l89 lab=LBN}
C {devices/lab_pin.sym} 420 380 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 420 350 0 1 {name=l91 lab=VSS}
T {LA floats high in power-down. The nor2 input\nbehind the inverter draws nothing then} -100 480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=xlinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 600 0 0 {name=l92 lab=LA}
C {devices/lab_pin.sym} 40 600 0 1 {name=l93 lab=LAB}
C {sky130_stdcells/nor2_1.sym} 200 600 0 0 {name=xgate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 580 0 0 {name=l94 lab=LAB}
C {devices/lab_pin.sym} 140 620 0 0 {name=l95 lab=PD_A}
C {devices/lab_pin.sym} 260 600 0 1 {name=l96 lab=SCLKB}
C {sky130_stdcells/clkbuf_4.sym} 500 600 0 0 {name=xdrive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 600 0 0 {name=l97 lab=SCLKB}
C {devices/lab_pin.sym} 540 600 0 1 {name=l98 lab=SCLK}
T {INQ sits about 14 mV above the trip, from four VBP\ndiode units in series (MOFF1 to MOFF4) through ROFF.\nThe drawn wiring on OQ, PQB and PQ adds about 5 mV\nto the threshold, so ROFF is 8.6 um.\nUnits of the diode's own size keep the ratio at every\nskew, and their area cuts the current mismatch, which\nset most of the threshold spread. MOFD1 to\nMOFD4 and the nmos mirror take the same current back\nout of REF} 1560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -600 0 0 {name=CC2 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l99 lab=INQ}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l100 lab=XIN}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=RB2
W=0.35
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l101 lab=INQ}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l102 lab=REFQ}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=ROFF
W=0.35
L=8.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l104 lab=REFQ}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l105 lab=REF}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MPQ
L=0.75
W=48
nf=6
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l107 lab=RAIL}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l108 lab=INQ}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l109 lab=OQ}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l110 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -150 0 0 {name=MNQ
L=0.75
W=48
nf=6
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
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l111 lab=OQ}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l112 lab=INQ}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MPP
L=0.75
W=8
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l115 lab=RAIL}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l116 lab=OQ}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l117 lab=PQB}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l118 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MNP
L=0.75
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
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l119 lab=PQB}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l120 lab=OQ}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MPS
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l123 lab=RAIL}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l124 lab=PQB}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l125 lab=PQ}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l126 lab=RAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -150 0 0 {name=MNS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l127 lab=PQ}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l128 lab=PQB}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MOFF1
L=0.5
W=8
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
C {devices/lab_pin.sym} 1020 870 0 1 {name=lmoff1_s lab=OFS1}
C {devices/lab_pin.sym} 980 900 0 0 {name=lmoff1_g lab=VBP}
C {devices/lab_pin.sym} 1020 930 0 1 {name=lmoff1_d lab=REFQ}
C {devices/lab_pin.sym} 1020 900 0 1 {name=lmoff1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MOFF2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1220 870 0 1 {name=lmoff2_s lab=OFS2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=lmoff2_g lab=VBP}
C {devices/lab_pin.sym} 1220 930 0 1 {name=lmoff2_d lab=OFS1}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lmoff2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MOFF3
L=0.5
W=8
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
C {devices/lab_pin.sym} 1420 870 0 1 {name=lmoff3_s lab=OFS3}
C {devices/lab_pin.sym} 1380 900 0 0 {name=lmoff3_g lab=VBP}
C {devices/lab_pin.sym} 1420 930 0 1 {name=lmoff3_d lab=OFS2}
C {devices/lab_pin.sym} 1420 900 0 1 {name=lmoff3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MOFF4
L=0.5
W=8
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
C {devices/lab_pin.sym} 1620 870 0 1 {name=lmoff4_s lab=VDD}
C {devices/lab_pin.sym} 1580 900 0 0 {name=lmoff4_g lab=VBP}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lmoff4_d lab=OFS3}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lmoff4_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MOFD1
L=0.5
W=8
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
C {devices/lab_pin.sym} 1020 1070 0 1 {name=lmofd1_s lab=ODS1}
C {devices/lab_pin.sym} 980 1100 0 0 {name=lmofd1_g lab=VBP}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=lmofd1_d lab=NSINK}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=lmofd1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MOFD2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1220 1070 0 1 {name=lmofd2_s lab=ODS2}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=lmofd2_g lab=VBP}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=lmofd2_d lab=ODS1}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=lmofd2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MOFD3
L=0.5
W=8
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
C {devices/lab_pin.sym} 1420 1070 0 1 {name=lmofd3_s lab=ODS3}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=lmofd3_g lab=VBP}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=lmofd3_d lab=ODS2}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=lmofd3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MOFD4
L=0.5
W=8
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
C {devices/lab_pin.sym} 1620 1070 0 1 {name=lmofd4_s lab=VDD}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=lmofd4_g lab=VBP}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=lmofd4_d lab=ODS3}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=lmofd4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNSD
L=2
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l139 lab=NSINK}
C {devices/lab_pin.sym} 980 200 0 0 {name=l140 lab=NSINK}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNSS
L=2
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l143 lab=REF}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l144 lab=NSINK}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l146 lab=VSS}
T {Negative XIN peaks past the offset discharge CHG.\nMDIS is lvt at L 0.5 so that a rail-level pulse\nstill sinks microamps at fs. MCHG recharges 60 fF\nat about 100 nA, so QUAL falls about 0.5 us after\nthe last pulse} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=MCHG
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
C {devices/lab_pin.sym} 620 20 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 580 50 0 0 {name=l148 lab=VBP}
C {devices/lab_pin.sym} 620 80 0 1 {name=l149 lab=CHG}
C {devices/lab_pin.sym} 620 50 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=MPU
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
C {devices/lab_pin.sym} 820 20 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 780 50 0 0 {name=l152 lab=HOLD}
C {devices/lab_pin.sym} 820 80 0 1 {name=l153 lab=CHG}
C {devices/lab_pin.sym} 820 50 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MDIS
L=0.5
W=1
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l155 lab=CHG}
C {devices/lab_pin.sym} 580 200 0 0 {name=l156 lab=PQ}
C {devices/lab_pin.sym} 620 230 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CCHG model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l159 lab=CHG}
C {devices/lab_pin.sym} 800 230 0 0 {name=l160 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1000 600 0 0 {name=xqinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 600 0 0 {name=l161 lab=CHG}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l162 lab=QB}
C {sky130_stdcells/and2_2.sym} 1200 600 0 0 {name=xqand VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 580 0 0 {name=l163 lab=QB}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l177 lab=HOLD}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l164 lab=QUAL}
T {DLY holds QUAL low for 1.8 to 3.5 us after\nrelease, while IN and INQ settle. The and2 does\nthe blanking, since MPU alone loses to MDIS\nat ss, -40 C while INQ is still low} 1380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 50 0 0 {name=MDLYC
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
C {devices/lab_pin.sym} 1420 20 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l166 lab=VBP}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l167 lab=DLY}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MDLYR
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l169 lab=DLY}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l170 lab=PD_A}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CDLY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l173 lab=DLY}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l174 lab=VSS}
C {sky130_stdcells/buf_1.sym} 800 600 0 0 {name=xblank VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 600 0 0 {name=l175 lab=DLY}
C {devices/lab_pin.sym} 840 600 0 1 {name=l176 lab=HOLD}
