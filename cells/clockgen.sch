v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFER} -40 -200 0 0 0.3 0.3 {}
T {comparator strobe: CLK and !P2. The strobe waits for the late phase 2 to end, after the top plates
opened, because its kickback on U1 would otherwise be integrated on Cint1 in the last nanoseconds of phase 2.} 400 -200 0 0 0.2 0.2 {}
T {PHASE 1: NOR, two slow stages, early taps, two slow stages, late taps} -40 220 0 0 0.3 0.3 {}
T {PHASE 2: same chain, started by CLK low and phase 1 low} -40 620 0 0 0.3 0.3 {}
T {Slow stages are L = 2 um inverters loaded by the next slow gate: about 2 ns each at tt.
Two of them set the non-overlap, two more the lead of the early phase (3 ns or more at ff_hot).} 1700 220 0 0 0.2 0.2 {}
T {Late phases feed back into the other NOR, so no switch of one phase closes before every switch of the other is open.} 1700 300 0 0 0.2 0.2 {}
T {2/4 um drivers: each phase drives about 0.2 pF of switch gates and wire} 1700 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 2100 -300 0 0 {name=p2 lab=P1}
C {devices/opin.sym} 2100 -270 0 0 {name=p3 lab=P1B}
C {devices/opin.sym} 2100 -240 0 0 {name=p4 lab=P1E}
C {devices/opin.sym} 2100 -210 0 0 {name=p5 lab=P1EB}
C {devices/opin.sym} 2100 -180 0 0 {name=p6 lab=P2}
C {devices/opin.sym} 2100 -150 0 0 {name=p7 lab=P2B}
C {devices/opin.sym} 2100 -120 0 0 {name=p8 lab=P2E}
C {devices/opin.sym} 2100 -90 0 0 {name=p9 lab=P2EB}
C {devices/opin.sym} 2100 -60 0 0 {name=p10 lab=CMPCLK}
C {devices/iopin.sym} 2100 -30 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} 2100 0 0 0 {name=p12 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -20 30 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=CKD}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l12 lab=VDDA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l13 lab=CKD}
C {devices/lab_pin.sym} 180 30 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 220 60 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 220 30 0 0 {name=l16 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP3A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MP3B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 30 0 0 {name=MN3A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l18 lab=CKD}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 lab=CMPB}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l20 lab=VDDA}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l17b lab=VDDA}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l18b lab=P2B}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l19b lab=CMPB}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l20b lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l21 lab=CMPB}
C {devices/lab_pin.sym} 380 30 0 0 {name=l22 lab=CKD}
C {devices/lab_pin.sym} 420 60 0 0 {name=l23 lab=X3}
C {devices/lab_pin.sym} 420 30 0 0 {name=l24 lab=VSSA}
C {devices/lab_pin.sym} 420 90 0 0 {name=l21b lab=X3}
C {devices/lab_pin.sym} 380 120 0 0 {name=l22b lab=P2B}
C {devices/lab_pin.sym} 420 150 0 0 {name=l23b lab=VSSA}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24b lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l26 lab=CMPB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l27 lab=CMPCLK}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l29 lab=CMPCLK}
C {devices/lab_pin.sym} 580 30 0 0 {name=l30 lab=CMPB}
C {devices/lab_pin.sym} 620 60 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 620 30 0 0 {name=l32 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MP11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 430 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 430 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} -20 250 0 0 {name=l41 lab=CKB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l42 lab=NA1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 20 310 0 0 {name=l44 lab=NA1}
C {devices/lab_pin.sym} -20 340 0 0 {name=l45 lab=P2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l46 lab=A0}
C {devices/lab_pin.sym} 20 340 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 20 400 0 0 {name=l48 lab=A0}
C {devices/lab_pin.sym} -20 430 0 0 {name=l49 lab=CKB}
C {devices/lab_pin.sym} 20 460 0 0 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 120 400 0 0 {name=l52 lab=A0}
C {devices/lab_pin.sym} 80 430 0 0 {name=l53 lab=P2}
C {devices/lab_pin.sym} 120 460 0 0 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 120 430 0 0 {name=l55 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=MP12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 430 0 0 {name=MN12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 0 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 280 340 0 0 {name=l57 lab=A0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l58 lab=A1}
C {devices/lab_pin.sym} 320 340 0 0 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 320 400 0 0 {name=l60 lab=A1}
C {devices/lab_pin.sym} 280 430 0 0 {name=l61 lab=A0}
C {devices/lab_pin.sym} 320 460 0 0 {name=l62 lab=VSSA}
C {devices/lab_pin.sym} 320 430 0 0 {name=l63 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 500 340 0 0 {name=MP13 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 430 0 0 {name=MN13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 310 0 0 {name=l64 lab=VDDA}
C {devices/lab_pin.sym} 480 340 0 0 {name=l65 lab=A1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l66 lab=A2}
C {devices/lab_pin.sym} 520 340 0 0 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 520 400 0 0 {name=l68 lab=A2}
C {devices/lab_pin.sym} 480 430 0 0 {name=l69 lab=A1}
C {devices/lab_pin.sym} 520 460 0 0 {name=l70 lab=VSSA}
C {devices/lab_pin.sym} 520 430 0 0 {name=l71 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 700 340 0 0 {name=MP14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 430 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 310 0 0 {name=l72 lab=VDDA}
C {devices/lab_pin.sym} 680 340 0 0 {name=l73 lab=A2}
C {devices/lab_pin.sym} 720 370 0 0 {name=l74 lab=P1EB}
C {devices/lab_pin.sym} 720 340 0 0 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 720 400 0 0 {name=l76 lab=P1EB}
C {devices/lab_pin.sym} 680 430 0 0 {name=l77 lab=A2}
C {devices/lab_pin.sym} 720 460 0 0 {name=l78 lab=VSSA}
C {devices/lab_pin.sym} 720 430 0 0 {name=l79 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=MP15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 430 0 0 {name=MN15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 310 0 0 {name=l80 lab=VDDA}
C {devices/lab_pin.sym} 880 340 0 0 {name=l81 lab=P1EB}
C {devices/lab_pin.sym} 920 370 0 0 {name=l82 lab=P1E}
C {devices/lab_pin.sym} 920 340 0 0 {name=l83 lab=VDDA}
C {devices/lab_pin.sym} 920 400 0 0 {name=l84 lab=P1E}
C {devices/lab_pin.sym} 880 430 0 0 {name=l85 lab=P1EB}
C {devices/lab_pin.sym} 920 460 0 0 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 920 430 0 0 {name=l87 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=MP16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 430 0 0 {name=MN16 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l89 lab=A2}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l90 lab=A3}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l92 lab=A3}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l93 lab=A2}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l94 lab=VSSA}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l95 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1300 340 0 0 {name=MP17 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 430 0 0 {name=MN17 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l96 lab=VDDA}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l97 lab=A3}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l98 lab=A4}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l100 lab=A4}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l101 lab=A3}
C {devices/lab_pin.sym} 1320 460 0 0 {name=l102 lab=VSSA}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l103 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 340 0 0 {name=MP18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 430 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 310 0 0 {name=l104 lab=VDDA}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l105 lab=A4}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l106 lab=P1B}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l108 lab=P1B}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l109 lab=A4}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l110 lab=VSSA}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l111 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=MP19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 430 0 0 {name=MN19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l112 lab=VDDA}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l113 lab=P1B}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l114 lab=P1}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l116 lab=P1}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l117 lab=P1B}
C {devices/lab_pin.sym} 1720 460 0 0 {name=l118 lab=VSSA}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l119 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MP20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MP21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 830 0 0 {name=MN20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 830 0 0 {name=MN21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l140 lab=VDDA}
C {devices/lab_pin.sym} -20 650 0 0 {name=l141 lab=CKD}
C {devices/lab_pin.sym} 20 680 0 0 {name=l142 lab=NB1}
C {devices/lab_pin.sym} 20 650 0 0 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 20 710 0 0 {name=l144 lab=NB1}
C {devices/lab_pin.sym} -20 740 0 0 {name=l145 lab=P1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l146 lab=B0}
C {devices/lab_pin.sym} 20 740 0 0 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 20 800 0 0 {name=l148 lab=B0}
C {devices/lab_pin.sym} -20 830 0 0 {name=l149 lab=CKD}
C {devices/lab_pin.sym} 20 860 0 0 {name=l150 lab=VSSA}
C {devices/lab_pin.sym} 20 830 0 0 {name=l151 lab=VSSA}
C {devices/lab_pin.sym} 120 800 0 0 {name=l152 lab=B0}
C {devices/lab_pin.sym} 80 830 0 0 {name=l153 lab=P1}
C {devices/lab_pin.sym} 120 860 0 0 {name=l154 lab=VSSA}
C {devices/lab_pin.sym} 120 830 0 0 {name=l155 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=MP22 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 830 0 0 {name=MN22 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 710 0 0 {name=l156 lab=VDDA}
C {devices/lab_pin.sym} 280 740 0 0 {name=l157 lab=B0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l158 lab=B1}
C {devices/lab_pin.sym} 320 740 0 0 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 320 800 0 0 {name=l160 lab=B1}
C {devices/lab_pin.sym} 280 830 0 0 {name=l161 lab=B0}
C {devices/lab_pin.sym} 320 860 0 0 {name=l162 lab=VSSA}
C {devices/lab_pin.sym} 320 830 0 0 {name=l163 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=MP23 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 830 0 0 {name=MN23 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 710 0 0 {name=l164 lab=VDDA}
C {devices/lab_pin.sym} 480 740 0 0 {name=l165 lab=B1}
C {devices/lab_pin.sym} 520 770 0 0 {name=l166 lab=B2}
C {devices/lab_pin.sym} 520 740 0 0 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 520 800 0 0 {name=l168 lab=B2}
C {devices/lab_pin.sym} 480 830 0 0 {name=l169 lab=B1}
C {devices/lab_pin.sym} 520 860 0 0 {name=l170 lab=VSSA}
C {devices/lab_pin.sym} 520 830 0 0 {name=l171 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 700 740 0 0 {name=MP24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 830 0 0 {name=MN24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 710 0 0 {name=l172 lab=VDDA}
C {devices/lab_pin.sym} 680 740 0 0 {name=l173 lab=B2}
C {devices/lab_pin.sym} 720 770 0 0 {name=l174 lab=P2EB}
C {devices/lab_pin.sym} 720 740 0 0 {name=l175 lab=VDDA}
C {devices/lab_pin.sym} 720 800 0 0 {name=l176 lab=P2EB}
C {devices/lab_pin.sym} 680 830 0 0 {name=l177 lab=B2}
C {devices/lab_pin.sym} 720 860 0 0 {name=l178 lab=VSSA}
C {devices/lab_pin.sym} 720 830 0 0 {name=l179 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 900 740 0 0 {name=MP25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 830 0 0 {name=MN25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 710 0 0 {name=l180 lab=VDDA}
C {devices/lab_pin.sym} 880 740 0 0 {name=l181 lab=P2EB}
C {devices/lab_pin.sym} 920 770 0 0 {name=l182 lab=P2E}
C {devices/lab_pin.sym} 920 740 0 0 {name=l183 lab=VDDA}
C {devices/lab_pin.sym} 920 800 0 0 {name=l184 lab=P2E}
C {devices/lab_pin.sym} 880 830 0 0 {name=l185 lab=P2EB}
C {devices/lab_pin.sym} 920 860 0 0 {name=l186 lab=VSSA}
C {devices/lab_pin.sym} 920 830 0 0 {name=l187 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1100 740 0 0 {name=MP26 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 830 0 0 {name=MN26 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 710 0 0 {name=l188 lab=VDDA}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l189 lab=B2}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l190 lab=B3}
C {devices/lab_pin.sym} 1120 740 0 0 {name=l191 lab=VDDA}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l192 lab=B3}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l193 lab=B2}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l194 lab=VSSA}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l195 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=MP27 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 830 0 0 {name=MN27 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 710 0 0 {name=l196 lab=VDDA}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l197 lab=B3}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l198 lab=B4}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l199 lab=VDDA}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l200 lab=B4}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l201 lab=B3}
C {devices/lab_pin.sym} 1320 860 0 0 {name=l202 lab=VSSA}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l203 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=MP28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 830 0 0 {name=MN28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 710 0 0 {name=l204 lab=VDDA}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l205 lab=B4}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l206 lab=P2B}
C {devices/lab_pin.sym} 1520 740 0 0 {name=l207 lab=VDDA}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l208 lab=P2B}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l209 lab=B4}
C {devices/lab_pin.sym} 1520 860 0 0 {name=l210 lab=VSSA}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l211 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1700 740 0 0 {name=MP29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 830 0 0 {name=MN29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 710 0 0 {name=l212 lab=VDDA}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l213 lab=P2B}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l214 lab=P2}
C {devices/lab_pin.sym} 1720 740 0 0 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l216 lab=P2}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l217 lab=P2B}
C {devices/lab_pin.sym} 1720 860 0 0 {name=l218 lab=VSSA}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l219 lab=VSSA}

T {wire-load estimates, 30 fF a phase line} 1900 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 600 0 0 {name=CW1 m=1 value=30f}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l230 lab=P1}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l231 lab=VSSA}
C {devices/capa.sym} 2000 600 0 0 {name=CW2 m=1 value=30f}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l232 lab=P2}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l233 lab=VSSA}
C {devices/capa.sym} 2100 600 0 0 {name=CW3 m=1 value=30f}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l234 lab=P1E}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l235 lab=VSSA}
C {devices/capa.sym} 2200 600 0 0 {name=CW4 m=1 value=30f}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l236 lab=P2E}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l237 lab=VSSA}
