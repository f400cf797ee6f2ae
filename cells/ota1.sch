v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -300 -440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -350 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -100 -380 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -100 -350 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 100 -380 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 100 -350 0 0 {name=p7 lab=OUTN}
C {devices/ipin.sym} 300 -380 0 0 {name=p8 lab=VCMO}
C {devices/ipin.sym} 300 -350 0 0 {name=p9 lab=CHOP}
C {devices/ipin.sym} 300 -320 0 0 {name=p10 lab=CHOPB}
C {devices/ipin.sym} 500 -380 0 0 {name=p11 lab=P1}
C {devices/ipin.sym} 500 -350 0 0 {name=p12 lab=P1B}
C {devices/ipin.sym} 500 -320 0 0 {name=p13 lab=P2}
C {devices/ipin.sym} 500 -290 0 0 {name=p14 lab=P2B}

T {BIAS MIRRORS} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=IB}
T {four 2.5 uA units} 40 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l8 lab=TAIL}
T {tail 30 uA, Vdsat near 0.15 V} 340 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=8 W=136 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 lab=SP}
T {top source 7 uA, L = 8 um so its offset share is small and the cascode gm keeps the hold margin} 640 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=8 W=136 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l16 lab=SN}
T {top source 7 uA, as M2} 940 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=IB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l20 lab=BN}
T {5 uA into the sink replica, which also holds the gates of M12 and M13} 1240 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=IB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l24 lab=BNC}
T {half unit, 1.25 uA} 1540 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M9 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=BPC}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l28 lab=BPC}
T {narrow diode keeps M2, M3 out of triode at ss_cold} 1840 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M6 L=12 W=29.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l29 lab=BN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l30 lab=BN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l32 lab=VSSA}
T {sink replica at the current density of M12, so VOCM sits at VCMO} 1240 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l33 lab=BNC}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l34 lab=BNC}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l36 lab=VSSA}
T {sets FN high enough for the sinks and low enough for the cascodes at ff_hot} 1540 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M8 L=12 W=7.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l37 lab=BPC}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l38 lab=BN}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l40 lab=VSSA}
T {a quarter of M6, 1.25 uA} 1840 640 0 0 0.2 0.2 {}

T {FOLDED CASCODE} 300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M10 L=2 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 320 300 0 0 {name=l42 lab=TAIL}
C {devices/lab_pin.sym} 280 300 0 0 {name=l43 lab=GP}
C {devices/lab_pin.sym} 320 330 0 0 {name=l44 lab=FN}
T {LVT keeps the tail saturated at ss_cold. The bodies sit on TAIL: on VDDA, the pair's gate-to-body capacitance in weak inversion (about 2 pF a side) coupled supply ripple into the virtual grounds} 340 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M11 L=2 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 620 300 0 0 {name=l46 lab=TAIL}
C {devices/lab_pin.sym} 580 300 0 0 {name=l47 lab=GN}
C {devices/lab_pin.sym} 620 330 0 0 {name=l48 lab=FP}
T {480/2 um: the pair dominates the offset, about 0.5 mV sigma at this area} 640 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M16 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l49 lab=SN}
C {devices/lab_pin.sym} 920 300 0 0 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} 880 300 0 0 {name=l51 lab=BPC}
C {devices/lab_pin.sym} 920 330 0 0 {name=l52 lab=XN}
T {L = 2 um for gain at ff_hot} 940 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M17 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l53 lab=SP}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l55 lab=BPC}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l56 lab=XP}

C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M14 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l57 lab=XN}
C {devices/lab_pin.sym} 280 600 0 0 {name=l58 lab=BNC}
C {devices/lab_pin.sym} 320 600 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 320 630 0 0 {name=l60 lab=FN}
T {short cascode, folding pole above the hold-phase crossover} 340 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M15 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l61 lab=XP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l62 lab=BNC}
C {devices/lab_pin.sym} 620 600 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 620 630 0 0 {name=l64 lab=FP}

C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M12 L=12 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l65 lab=FN}
C {devices/lab_pin.sym} 280 900 0 0 {name=l66 lab=BN}
C {devices/lab_pin.sym} 320 900 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 320 930 0 0 {name=l68 lab=VSSA}
T {folding sink 20 uA in all, L = 12 um keeps its offset share small, W/L = 10 keeps it saturated at ff_hot} 340 940 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M18 L=12 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l500 lab=FN}
C {devices/lab_pin.sym} 880 900 0 0 {name=l501 lab=CMC}
C {devices/lab_pin.sym} 920 900 0 0 {name=l502 lab=VSSA}
C {devices/lab_pin.sym} 920 930 0 0 {name=l503 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M19 L=12 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l504 lab=FP}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l505 lab=CMC}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l506 lab=VSSA}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l507 lab=VSSA}
T {CMC drives one finger in five, so the SC CMFB recovers from start-up within the reset clocks} 940 940 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M13 L=12 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l69 lab=FP}
C {devices/lab_pin.sym} 580 900 0 0 {name=l70 lab=BN}
C {devices/lab_pin.sym} 620 900 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 620 930 0 0 {name=l72 lab=VSSA}

T {INPUT CHOPPER} 0 1080 0 0 0.3 0.3 {}
T {Gate loads only, so minimum-size LVT gates pass 0.4 to 0.9 V at ss_cold.} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 lab=INP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 lab=CHOPB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l76 lab=GP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l77 lab=INP}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l78 lab=CHOP}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l80 lab=GP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l81 lab=INN}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l82 lab=CHOPB}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l84 lab=GN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=M23 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l85 lab=INN}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l86 lab=CHOP}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l88 lab=GN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l89 lab=INP}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l90 lab=CHOP}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l92 lab=GN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=M25 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l93 lab=INP}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l94 lab=CHOPB}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l96 lab=GN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l97 lab=INN}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l98 lab=CHOP}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l100 lab=GP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=M27 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l101 lab=INN}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l102 lab=CHOPB}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l104 lab=GP}

T {OUTPUT CHOPPER} 0 1380 0 0 0.3 0.3 {}
T {CHOP high swaps both choppers, so the loop polarity holds and only the offset changes sign.} 0 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l105 lab=XP}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l106 lab=CHOPB}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l108 lab=OUTP}
T {series with the load, kept a few kOhm} 40 1540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=M31 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l109 lab=XP}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l110 lab=CHOP}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l112 lab=OUTP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l113 lab=XN}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l114 lab=CHOPB}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l116 lab=OUTN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=M33 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l117 lab=XN}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l118 lab=CHOP}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l119 lab=VDDA}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l120 lab=OUTN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l121 lab=XP}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l122 lab=CHOP}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l124 lab=OUTN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=M35 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l125 lab=XP}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l126 lab=CHOPB}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l128 lab=OUTN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l129 lab=XN}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l130 lab=CHOP}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l132 lab=OUTP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=M37 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l133 lab=XN}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l134 lab=CHOPB}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l136 lab=OUTP}

T {SWITCHED-CAPACITOR CMFB} 0 1680 0 0 0.3 0.3 {}
T {Two capacitor sets swap every half period, so one set always drives CMC and there is no Cc. The CMC-side switches are wide because the CM loop passes through them, and standard-Vt because LVT ones leak CMC away at ff_hot.} 0 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l137 lab=VCMO}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l138 lab=P1}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l140 lab=AOP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=M41 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l141 lab=VCMO}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l142 lab=P1B}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l144 lab=AOP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l145 lab=VCMO}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l146 lab=P1}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l148 lab=AON}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1800 0 0 {name=M43 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l149 lab=VCMO}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l150 lab=P1B}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l151 lab=VDDA}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l152 lab=AON}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l153 lab=BN}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l154 lab=P1}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l155 lab=VSSA}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l156 lab=ACP}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l157 lab=BN}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l158 lab=P1}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l159 lab=VSSA}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l160 lab=ACN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l161 lab=OUTP}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l162 lab=P2}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l163 lab=VSSA}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l164 lab=AOP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=M47 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l165 lab=OUTP}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l166 lab=P2B}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l168 lab=AOP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1800 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l169 lab=OUTN}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l170 lab=P2}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l172 lab=AON}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1800 0 0 {name=M49 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=l173 lab=OUTN}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l174 lab=P2B}
C {devices/lab_pin.sym} 2720 1800 0 0 {name=l175 lab=VDDA}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=l176 lab=AON}

C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=l177 lab=CMC}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l178 lab=P2}
C {devices/lab_pin.sym} 3020 1800 0 0 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 3020 1830 0 0 {name=l180 lab=ACP}

C {sky130_fd_pr/nfet_01v8.sym} 3300 1800 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1770 0 0 {name=l181 lab=CMC}
C {devices/lab_pin.sym} 3280 1800 0 0 {name=l182 lab=P2}
C {devices/lab_pin.sym} 3320 1800 0 0 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 3320 1830 0 0 {name=l184 lab=ACN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l185 lab=VCMO}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l186 lab=P2}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l188 lab=BOP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2100 0 0 {name=M53 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l189 lab=VCMO}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l190 lab=P2B}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l191 lab=VDDA}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l192 lab=BOP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2100 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l193 lab=VCMO}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l194 lab=P2}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l196 lab=BON}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2100 0 0 {name=M55 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l197 lab=VCMO}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l198 lab=P2B}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l199 lab=VDDA}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l200 lab=BON}

C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l201 lab=BN}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l202 lab=P2}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l204 lab=BCP}

C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l205 lab=BN}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l206 lab=P2}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l208 lab=BCN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2100 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l209 lab=OUTP}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l210 lab=P1}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l211 lab=VSSA}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l212 lab=BOP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2100 0 0 {name=M59 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l213 lab=OUTP}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l214 lab=P1B}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l216 lab=BOP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2100 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2070 0 0 {name=l217 lab=OUTN}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l218 lab=P1}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=l219 lab=VSSA}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=l220 lab=BON}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 2100 0 0 {name=M61 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2070 0 0 {name=l221 lab=OUTN}
C {devices/lab_pin.sym} 2680 2100 0 0 {name=l222 lab=P1B}
C {devices/lab_pin.sym} 2720 2100 0 0 {name=l223 lab=VDDA}
C {devices/lab_pin.sym} 2720 2130 0 0 {name=l224 lab=BON}

C {sky130_fd_pr/nfet_01v8.sym} 3000 2100 0 0 {name=M62 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2070 0 0 {name=l225 lab=CMC}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l226 lab=P1}
C {devices/lab_pin.sym} 3020 2100 0 0 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 3020 2130 0 0 {name=l228 lab=BCP}

C {sky130_fd_pr/nfet_01v8.sym} 3300 2100 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2070 0 0 {name=l229 lab=CMC}
C {devices/lab_pin.sym} 3280 2100 0 0 {name=l230 lab=P1}
C {devices/lab_pin.sym} 3320 2100 0 0 {name=l231 lab=VSSA}
C {devices/lab_pin.sym} 3320 2130 0 0 {name=l232 lab=BCN}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l233 lab=AOP}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l234 lab=ACP}
T {0.15 pF, CM sense gain about 0.15 against the sink gates, CM crossover near 1 MHz} 20 2440 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l235 lab=AON}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l236 lab=ACN}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=C3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l237 lab=BOP}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l238 lab=BCP}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=C4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l239 lab=BON}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l240 lab=BCN}

T {WIRE-LOAD ESTIMATES} 1200 2280 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 2400 0 0 {name=C10 m=1 value=20f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l241 lab=OUTP}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l242 lab=VSSA}

C {devices/capa.sym} 1400 2400 0 0 {name=C11 m=1 value=20f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l243 lab=OUTN}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l244 lab=VSSA}

C {devices/capa.sym} 1600 2400 0 0 {name=C12 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l245 lab=FN}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l246 lab=VSSA}

C {devices/capa.sym} 1800 2400 0 0 {name=C13 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l247 lab=FP}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l248 lab=VSSA}

C {devices/capa.sym} 2000 2400 0 0 {name=C14 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l249 lab=XP}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l250 lab=VSSA}

C {devices/capa.sym} 2200 2400 0 0 {name=C15 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l251 lab=XN}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l252 lab=VSSA}

C {devices/capa.sym} 2400 2400 0 0 {name=C16 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=l253 lab=CMC}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=l254 lab=VSSA}

C {devices/capa.sym} 2600 2400 0 0 {name=C17 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 2600 2370 0 0 {name=l255 lab=GP}
C {devices/lab_pin.sym} 2600 2430 0 0 {name=l256 lab=VSSA}

C {devices/capa.sym} 2800 2400 0 0 {name=C18 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l257 lab=GN}
C {devices/lab_pin.sym} 2800 2430 0 0 {name=l258 lab=VSSA}

C {devices/capa.sym} 3000 2400 0 0 {name=C19 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {devices/lab_pin.sym} 3000 2370 0 0 {name=l259 lab=TAIL}
C {devices/lab_pin.sym} 3000 2430 0 0 {name=l260 lab=VDDA}
