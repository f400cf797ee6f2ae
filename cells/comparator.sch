v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM LATCH} -40 0 0 0 0.3 0.3 {}
T {Two equal input pairs on one tail add U1 and U2 with weight 1 (f1 = 2 a2).
Pairs of 8/0.5 um hold the trip point to a few mV sigma, and the loop shapes what is left twice.} -40 700 0 0 0.2 0.2 {}
T {Evaluates while CMPCLK is high (phase 1), resets while it is low.} -40 780 0 0 0.2 0.2 {}
T {SR LATCH AND BUFFER} 960 0 0 0 0.3 0.3 {}
T {Y holds the decision through phase 2, when the controller loads it into s.} 960 560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=CMPCLK}
C {devices/ipin.sym} -200 -70 0 0 {name=p2 lab=INP1}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=INN1}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=INP2}
C {devices/ipin.sym} -200 20 0 0 {name=p5 lab=INN2}
C {devices/opin.sym} 1800 -100 0 0 {name=p6 lab=Y}
C {devices/iopin.sym} 1800 -70 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} 1800 -40 0 0 {name=p8 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 lab=CMPCLK}
C {devices/lab_pin.sym} 20 630 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M1A L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l5 lab=XA}
C {devices/lab_pin.sym} -20 450 0 0 {name=l6 lab=INP1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 20 450 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 150 450 0 0 {name=M2A L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 420 0 0 {name=l9 lab=XA}
C {devices/lab_pin.sym} 130 450 0 0 {name=l10 lab=INP2}
C {devices/lab_pin.sym} 170 480 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 170 450 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M1B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l13 lab=XB}
C {devices/lab_pin.sym} 280 450 0 0 {name=l14 lab=INN1}
C {devices/lab_pin.sym} 320 480 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 320 450 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 450 450 0 0 {name=M2B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 420 0 0 {name=l17 lab=XB}
C {devices/lab_pin.sym} 430 450 0 0 {name=l18 lab=INN2}
C {devices/lab_pin.sym} 470 480 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 470 450 0 0 {name=l20 lab=VSSA}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=OA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=OB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=XA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M3B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=OB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=OA}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=XB}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M4A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} -20 150 0 0 {name=l30 lab=OB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l31 lab=OA}
C {devices/lab_pin.sym} 20 150 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M4B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 280 150 0 0 {name=l34 lab=OA}
C {devices/lab_pin.sym} 320 180 0 0 {name=l35 lab=OB}
C {devices/lab_pin.sym} 320 150 0 0 {name=l36 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 580 150 0 0 {name=l38 lab=CMPCLK}
C {devices/lab_pin.sym} 620 180 0 0 {name=l39 lab=OA}
C {devices/lab_pin.sym} 620 150 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 750 150 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 730 150 0 0 {name=l42 lab=CMPCLK}
C {devices/lab_pin.sym} 770 180 0 0 {name=l43 lab=OB}
C {devices/lab_pin.sym} 770 150 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=CMPCLK}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=XA}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 730 300 0 0 {name=l50 lab=CMPCLK}
C {devices/lab_pin.sym} 770 330 0 0 {name=l51 lab=XB}
C {devices/lab_pin.sym} 770 300 0 0 {name=l52 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MIA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 580 500 0 0 {name=l100 lab=OA}
C {devices/lab_pin.sym} 620 530 0 0 {name=l101 lab=SA}
C {devices/lab_pin.sym} 620 500 0 0 {name=l102 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MIA2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 590 0 0 {name=l103 lab=SA}
C {devices/lab_pin.sym} 580 620 0 0 {name=l104 lab=OA}
C {devices/lab_pin.sym} 620 650 0 0 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 620 620 0 0 {name=l106 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 750 500 0 0 {name=MIB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 730 500 0 0 {name=l108 lab=OB}
C {devices/lab_pin.sym} 770 530 0 0 {name=l109 lab=RA}
C {devices/lab_pin.sym} 770 500 0 0 {name=l110 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 750 620 0 0 {name=MIB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 590 0 0 {name=l111 lab=RA}
C {devices/lab_pin.sym} 730 620 0 0 {name=l112 lab=OB}
C {devices/lab_pin.sym} 770 650 0 0 {name=l113 lab=VSSA}
C {devices/lab_pin.sym} 770 620 0 0 {name=l114 lab=VSSA}
T {Equal inverters load OA and OB, so the latch's state cannot bias the next decision.} 560 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MQ1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 980 150 0 0 {name=l54 lab=RA}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l55 lab=NQ1}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MQ2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l57 lab=NQ1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l58 lab=QB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=MQ3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 980 450 0 0 {name=l62 lab=RA}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1150 450 0 0 {name=MQ4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 420 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1130 450 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 1170 480 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1170 450 0 0 {name=l68 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=MQ5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l70 lab=SA}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l71 lab=NQ2}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MQ6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l73 lab=NQ2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l74 lab=Q}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MQ7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l77 lab=QB}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l78 lab=SA}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1450 450 0 0 {name=MQ8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 420 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} 1430 450 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 1470 480 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 1470 450 0 0 {name=l84 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MY1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l86 lab=QB}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l87 lab=Y}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MY2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l89 lab=Y}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l92 lab=VSSA}

T {wire-load estimates} 1750 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 480 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1750 450 0 0 {name=l93 lab=OA}
C {devices/lab_pin.sym} 1750 510 0 0 {name=l94 lab=VSSA}
C {devices/capa.sym} 1850 480 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 1850 450 0 0 {name=l95 lab=OB}
C {devices/lab_pin.sym} 1850 510 0 0 {name=l96 lab=VSSA}
C {devices/capa.sym} 1950 480 0 0 {name=CW3 m=1 value=20f}
C {devices/lab_pin.sym} 1950 450 0 0 {name=l97 lab=Y}
C {devices/lab_pin.sym} 1950 510 0 0 {name=l98 lab=VSSA}
