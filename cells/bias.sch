v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} -60 -160 0 0 0.3 0.3 {}
T {8:64 pair near weak inversion, 1 uA a branch with R1 near 73 kohm} -60 -130 0 0 0.2 0.2 {}
T {R1 and the VCM dividers scale their length by xhigh_scale, because ngspice drops the body tc1 and tc2 of res_xhigh_po} -60 -105 0 0 0.2 0.2 {}
T {Every deck that uses this cell sets .param xhigh_temp and alters it to the run temperature before the first analysis} -60 -80 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -700 -160 0 0 {name=s1 only_toplevel=false value=".param xhigh_scale = \{1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(xhigh_temp - 25) + 2.7e-6*(xhigh_temp - 25)**2\}"}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
T {M2C holds the drain of M2 still, because DIBL of the weak-inversion pair set the supply sensitivity} 200 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M2C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l14 lab=NCAS}
C {devices/lab_pin.sym} 220 630 0 0 {name=l15 lab=N2C}
C {devices/lab_pin.sym} 220 600 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M2 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l17 lab=N2C}
C {devices/lab_pin.sym} 180 900 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l19 lab=NR}
C {devices/lab_pin.sym} 220 900 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1800 0 0 {name=R1 W=1 L="'(34.5 - 0.0592)*xhigh_scale + 0.0592'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l21 lab=NR}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l23 lab=VSSA}
T {CASCODE GATE FOR THE CORE, DAC AND OTA SINKS} 400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MNC1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l26 lab=NCAS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l27 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNC2 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l28 lab=NCAS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l29 lab=NCAS}
C {devices/lab_pin.sym} 420 630 0 0 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 420 600 0 0 {name=l31 lab=VSSA}
T {START-UP} 600 -160 0 0 0.3 0.3 {}
T {two 0.42/20 pull-ups keep the idle start-up current near 0.3 uA} 600 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MS0 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 620 30 0 0 {name=l34 lab=SUM}
C {devices/lab_pin.sym} 620 0 0 0 {name=l35 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l36 lab=SUM}
C {devices/lab_pin.sym} 580 300 0 0 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 620 330 0 0 {name=l38 lab=SU}
C {devices/lab_pin.sym} 620 300 0 0 {name=l39 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MS3 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l40 lab=SU}
C {devices/lab_pin.sym} 580 600 0 0 {name=l41 lab=N1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 620 600 0 0 {name=l43 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l44 lab=PB}
C {devices/lab_pin.sym} 580 900 0 0 {name=l45 lab=SU}
C {devices/lab_pin.sym} 620 930 0 0 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} 620 900 0 0 {name=l47 lab=VSSA}
T {REFERENCE BRANCH AND FOLLOWER} 800 -160 0 0 0.3 0.3 {}
T {MR is a quarter of a front-end unit, widened 6 % to offset the DAC sinks running at a lower drain voltage than M1. MF lifts the DAC node D a VGS above VBPF, because VBPF sits near 0.1 V at ss, 1.62 V, -40 C} 800 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MR L=15 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l49 lab=VBPF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l50 lab=VR}
C {devices/lab_pin.sym} 820 0 0 0 {name=l51 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MRC L=0.5 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l52 lab=VR}
C {devices/lab_pin.sym} 780 300 0 0 {name=l53 lab=VBCF}
C {devices/lab_pin.sym} 820 330 0 0 {name=l54 lab=D}
C {devices/lab_pin.sym} 820 300 0 0 {name=l55 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MF L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 980 600 0 0 {name=l57 lab=D}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l58 lab=VBPF}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l59 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MFS L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l60 lab=VBPF}
C {devices/lab_pin.sym} 980 900 0 0 {name=l61 lab=N1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l62 lab=VSSA}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l63 lab=VSSA}
T {CD is the dominant pole of the D-to-VBPF loop, whose second pole is the 12 pF of unit gates} 1000 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1800 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l64 lab=D}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l65 lab=VDDA}
T {TRIM DAC} 0 1060 0 0 0.3 0.3 {}
T {LSB 62.5 nA, one sixteenth of M1, plus a fixed 16 LSB into MR, a quarter unit, so the front-end unit is 8 uA x (16 + code)/32} 0 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MDC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l66 lab=D}
C {devices/lab_pin.sym} 780 600 0 0 {name=l67 lab=NCAS}
C {devices/lab_pin.sym} 820 630 0 0 {name=l68 lab=DC}
C {devices/lab_pin.sym} 820 600 0 0 {name=l69 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MD0 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l70 lab=DC}
C {devices/lab_pin.sym} 780 900 0 0 {name=l71 lab=N1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l72 lab=VSSA}
C {devices/lab_pin.sym} 820 900 0 0 {name=l73 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=SB4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l74 lab=DC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l75 lab=TRIM4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l76 lab=DB4}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l77 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MB4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l78 lab=DB4}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l79 lab=N1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l80 lab=VSSA}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l81 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=SB3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l82 lab=DC}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l83 lab=TRIM3}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l84 lab=DB3}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l86 lab=DB3}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l87 lab=N1}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l88 lab=VSSA}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l89 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=SB2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l90 lab=DC}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l91 lab=TRIM2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l92 lab=DB2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l94 lab=DB2}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l95 lab=N1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l96 lab=VSSA}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l97 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=SB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l98 lab=DC}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l99 lab=TRIM1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l100 lab=DB1}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l101 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l102 lab=DB1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l103 lab=N1}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l104 lab=VSSA}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l105 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=SB0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l106 lab=DC}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l107 lab=TRIM0}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l108 lab=DB0}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l109 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MB0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l110 lab=DB0}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l111 lab=N1}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l112 lab=VSSA}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l113 lab=VSSA}
T {FRONT-END CASCODE GATE} 1000 -160 0 0 0.3 0.3 {}
T {MB runs at one tenth of the cascode current density, so VBCF leaves the units about 0.55 V} 1000 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MCB L=15 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l115 lab=VBPF}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l116 lab=ND}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l117 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MB L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l118 lab=VDDA}
C {devices/lab_pin.sym} 980 300 0 0 {name=l119 lab=VBCF}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l120 lab=VBCF}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l121 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MND L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l122 lab=ND}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l123 lab=ND}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l124 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l125 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNS L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l126 lab=VBCF}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l127 lab=ND}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l128 lab=VSSA}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l129 lab=VSSA}
T {OTA BIAS SINKS} 1200 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MI1C L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l130 lab=IB1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l131 lab=NCAS}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l132 lab=IB1C}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l133 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MI1 L=4 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l134 lab=IB1C}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l135 lab=N1}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l136 lab=VSSA}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l137 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MI2C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l138 lab=IB2}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l139 lab=NCAS}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l140 lab=IB2C}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l141 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MI2 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l142 lab=IB2C}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l143 lab=N1}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l144 lab=VSSA}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l145 lab=VSSA}
T {INPUT COMMON MODE} 1600 760 0 0 0.3 0.3 {}
T {MRI replicates the follower MFI at the same current density, so VCMI is the RA-RB divider less one VGS} 1600 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1800 0 0 {name=RA W=0.35 L="'(284 - 0.0592)*xhigh_scale + 0.0592'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l146 lab=VDDA}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l147 lab=GI}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l148 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=MRI L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l149 lab=GI}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l150 lab=GI}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l151 lab=SI}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l152 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1800 0 0 {name=RB W=0.35 L="'(179 - 0.0592)*xhigh_scale + 0.0592'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l153 lab=SI}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l154 lab=VSSA}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l155 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MFI L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l156 lab=VDDA}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l157 lab=GI}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l158 lab=VCMI}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l159 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MSI L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l160 lab=VCMI}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l161 lab=N1}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l162 lab=VSSA}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l163 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CI model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l164 lab=VCMI}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l165 lab=VSSA}
T {OUTPUT COMMON MODE} 1200 -160 0 0 0.3 0.3 {}
T {LVT replica and follower, because a standard-VT VSG leaves the RC-RD divider too little span for 0.9 V} 1200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSO L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l166 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l167 lab=PB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l168 lab=VCMO}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l169 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MFO L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l170 lab=VCMO}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l171 lab=GO}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l172 lab=VSSA}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l173 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MRO L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l174 lab=SO}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l175 lab=GO}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l176 lab=GO}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l177 lab=VDDA}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1800 0 0 {name=RC W=0.35 L="'(283 - 0.0592)*xhigh_scale + 0.0592'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l178 lab=VDDA}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l179 lab=SO}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l180 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1800 0 0 {name=RD W=0.35 L="'(91 - 0.0592)*xhigh_scale + 0.0592'" model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l181 lab=GO}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l182 lab=VSSA}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l183 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1800 0 0 {name=CO model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l184 lab=VCMO}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l185 lab=VSSA}
T {WIRE-LOAD ESTIMATES} 1600 1620 0 0 0.3 0.3 {}
C {devices/capa.sym} 1600 1800 0 0 {name=CW1 m=1 value=60f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l186 lab=VBPF}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l187 lab=VDDA}
C {devices/capa.sym} 1700 1800 0 0 {name=CW2 m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l188 lab=VBCF}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l189 lab=VDDA}
C {devices/capa.sym} 1800 1800 0 0 {name=CW3 m=1 value=80f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l190 lab=IB1}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l191 lab=VSSA}
C {devices/capa.sym} 1900 1800 0 0 {name=CW4 m=1 value=80f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1900 1770 0 0 {name=l192 lab=IB2}
C {devices/lab_pin.sym} 1900 1830 0 0 {name=l193 lab=VSSA}
C {devices/capa.sym} 2000 1800 0 0 {name=CW5 m=1 value=100f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l194 lab=VCMI}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l195 lab=VSSA}
C {devices/capa.sym} 2100 1800 0 0 {name=CW6 m=1 value=100f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l196 lab=VCMO}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l197 lab=VSSA}
C {devices/capa.sym} 2200 1800 0 0 {name=CW7 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2200 1770 0 0 {name=l198 lab=N1}
C {devices/lab_pin.sym} 2200 1830 0 0 {name=l199 lab=VSSA}
C {devices/capa.sym} 2300 1800 0 0 {name=CW8 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2300 1770 0 0 {name=l200 lab=PB}
C {devices/lab_pin.sym} 2300 1830 0 0 {name=l201 lab=VDDA}
C {devices/capa.sym} 2400 1800 0 0 {name=CW9 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l202 lab=D}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l203 lab=VSSA}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=TRIM4}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=TRIM3}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=TRIM0}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=VBPF}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=VBCF}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=IB1}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=IB2}
C {devices/opin.sym} -400 30 0 0 {name=p12 lab=VCMI}
C {devices/opin.sym} -400 60 0 0 {name=p13 lab=VCMO}
