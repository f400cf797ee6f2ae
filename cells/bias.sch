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
T {MR (7/15) sets the front-end unit to 8.0 uA at code 16 and tt. MF lifts the DAC node D a VGS above VBPF, because VBPF sits near 0.1 V at ss, 1.62 V, -40 C} 800 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MR L=15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l49 lab=VBPF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l50 lab=VR}
C {devices/lab_pin.sym} 820 0 0 0 {name=l51 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MRC L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MDC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l66 lab=D}
C {devices/lab_pin.sym} 780 600 0 0 {name=l67 lab=NCAS}
C {devices/lab_pin.sym} 820 630 0 0 {name=l68 lab=DC}
C {devices/lab_pin.sym} 820 600 0 0 {name=l69 lab=VSSA}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MFI L=1 W=20 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l156 lab=VDDA}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l157 lab=GI}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l158 lab=VCMI}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l159 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MSI L=4 W=20 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {TRIM DAC} 0 2000 0 0 0.3 0.3 {}
T {Equal 1/4 units, near 42 nA each at code 16, so the ratio is the same at every corner. The diodes take 65 - code units and the sinks 53 + code, so D sinks the MP current times (53 + code)/(65 - code)} 0 2025 0 0 0.2 0.2 {}
T {A code moves the current 3.4 % at code 0 and 4.2 % at code 31, rising to make up for high injection in Q2, which flattens the reading at high current} 0 2050 0 0 0.2 0.2 {}
T {MP is two copies of M4, so the copy holds over temperature, which a single wider device in another width bin of the model did not. Its drain sits near N1, like M3 of the core. It takes no cascode on VBCF, because VBCF comes up only after the DAC has pulled D down at start-up} 0 2075 0 0 0.2 0.2 {}
T {MGC (5.6/0.5, the current density of MDC) holds the diodes at the drain voltage of the sinks, so DIBL does not tilt the ratio over temperature} 0 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MP L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l300 lab=VDDA}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l301 lab=PB}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l302 lab=NG}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l303 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2500 0 0 {name=MGC L=0.5 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l304 lab=NG}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l305 lab=NCAS}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l306 lab=GC}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l307 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MGF L=4 W=1 nf=1 mult=34 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 0 {name=l308 lab=GC}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l309 lab=NG}
C {devices/lab_pin.sym} 220 2830 0 0 {name=l310 lab=VSSA}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l311 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 3400 0 0 {name=MNF L=4 W=1 nf=1 mult=53 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3370 0 0 {name=l312 lab=DC}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l313 lab=NG}
C {devices/lab_pin.sym} 220 3430 0 0 {name=l314 lab=VSSA}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l315 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=SG0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2470 0 0 {name=l316 lab=GC}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l317 lab=TRIM0B}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l318 lab=DG0}
C {devices/lab_pin.sym} 420 2500 0 0 {name=l319 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MG0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l320 lab=DG0}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l321 lab=NG}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l322 lab=VSSA}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l323 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 3100 0 0 {name=SN0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 0 {name=l324 lab=DC}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l325 lab=TRIM0}
C {devices/lab_pin.sym} 420 3130 0 0 {name=l326 lab=DN0}
C {devices/lab_pin.sym} 420 3100 0 0 {name=l327 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=MN0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l328 lab=DN0}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l329 lab=NG}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l330 lab=VSSA}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l331 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=SG1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l332 lab=GC}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l333 lab=TRIM1B}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l334 lab=DG1}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l335 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=MG1 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l336 lab=DG1}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l337 lab=NG}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l338 lab=VSSA}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l339 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 3100 0 0 {name=SN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3070 0 0 {name=l340 lab=DC}
C {devices/lab_pin.sym} 580 3100 0 0 {name=l341 lab=TRIM1}
C {devices/lab_pin.sym} 620 3130 0 0 {name=l342 lab=DN1}
C {devices/lab_pin.sym} 620 3100 0 0 {name=l343 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 3400 0 0 {name=MN1 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3370 0 0 {name=l344 lab=DN1}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l345 lab=NG}
C {devices/lab_pin.sym} 620 3430 0 0 {name=l346 lab=VSSA}
C {devices/lab_pin.sym} 620 3400 0 0 {name=l347 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=SG2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l348 lab=GC}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l349 lab=TRIM2B}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l350 lab=DG2}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l351 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 2800 0 0 {name=MG2 L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l352 lab=DG2}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l353 lab=NG}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l354 lab=VSSA}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l355 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 3100 0 0 {name=SN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3070 0 0 {name=l356 lab=DC}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l357 lab=TRIM2}
C {devices/lab_pin.sym} 820 3130 0 0 {name=l358 lab=DN2}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l359 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 3400 0 0 {name=MN2 L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 0 {name=l360 lab=DN2}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l361 lab=NG}
C {devices/lab_pin.sym} 820 3430 0 0 {name=l362 lab=VSSA}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l363 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=SG3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2470 0 0 {name=l364 lab=GC}
C {devices/lab_pin.sym} 980 2500 0 0 {name=l365 lab=TRIM3B}
C {devices/lab_pin.sym} 1020 2530 0 0 {name=l366 lab=DG3}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l367 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=MG3 L=4 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=l368 lab=DG3}
C {devices/lab_pin.sym} 980 2800 0 0 {name=l369 lab=NG}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l370 lab=VSSA}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=l371 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3100 0 0 {name=SN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3070 0 0 {name=l372 lab=DC}
C {devices/lab_pin.sym} 980 3100 0 0 {name=l373 lab=TRIM3}
C {devices/lab_pin.sym} 1020 3130 0 0 {name=l374 lab=DN3}
C {devices/lab_pin.sym} 1020 3100 0 0 {name=l375 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3400 0 0 {name=MN3 L=4 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3370 0 0 {name=l376 lab=DN3}
C {devices/lab_pin.sym} 980 3400 0 0 {name=l377 lab=NG}
C {devices/lab_pin.sym} 1020 3430 0 0 {name=l378 lab=VSSA}
C {devices/lab_pin.sym} 1020 3400 0 0 {name=l379 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=SG4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l380 lab=GC}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l381 lab=TRIM4B}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l382 lab=DG4}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l383 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MG4 L=4 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l384 lab=DG4}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l385 lab=NG}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l386 lab=VSSA}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l387 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3100 0 0 {name=SN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 0 {name=l388 lab=DC}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l389 lab=TRIM4}
C {devices/lab_pin.sym} 1220 3130 0 0 {name=l390 lab=DN4}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l391 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3400 0 0 {name=MN4 L=4 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 0 {name=l392 lab=DN4}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l393 lab=NG}
C {devices/lab_pin.sym} 1220 3430 0 0 {name=l394 lab=VSSA}
C {devices/lab_pin.sym} 1220 3400 0 0 {name=l395 lab=VSSA}
T {TRIM INVERTERS} 1600 2000 0 0 0.3 0.3 {}
T {The diode switches close on the inverted bits, so a set bit removes diode units} 1600 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=MIP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l396 lab=VDDA}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l397 lab=TRIM0}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l398 lab=TRIM0B}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l399 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2500 0 0 {name=MIN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2470 0 0 {name=l400 lab=TRIM0B}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l401 lab=TRIM0}
C {devices/lab_pin.sym} 1620 2530 0 0 {name=l402 lab=VSSA}
C {devices/lab_pin.sym} 1620 2500 0 0 {name=l403 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MIP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l404 lab=VDDA}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l405 lab=TRIM1}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l406 lab=TRIM1B}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l407 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l408 lab=TRIM1B}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l409 lab=TRIM1}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l410 lab=VSSA}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l411 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2200 0 0 {name=MIP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l412 lab=VDDA}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l413 lab=TRIM2}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l414 lab=TRIM2B}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l415 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2500 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l416 lab=TRIM2B}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l417 lab=TRIM2}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l418 lab=VSSA}
C {devices/lab_pin.sym} 2020 2500 0 0 {name=l419 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2200 0 0 {name=MIP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2170 0 0 {name=l420 lab=VDDA}
C {devices/lab_pin.sym} 2180 2200 0 0 {name=l421 lab=TRIM3}
C {devices/lab_pin.sym} 2220 2230 0 0 {name=l422 lab=TRIM3B}
C {devices/lab_pin.sym} 2220 2200 0 0 {name=l423 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2500 0 0 {name=MIN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2470 0 0 {name=l424 lab=TRIM3B}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l425 lab=TRIM3}
C {devices/lab_pin.sym} 2220 2530 0 0 {name=l426 lab=VSSA}
C {devices/lab_pin.sym} 2220 2500 0 0 {name=l427 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2200 0 0 {name=MIP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2170 0 0 {name=l428 lab=VDDA}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l429 lab=TRIM4}
C {devices/lab_pin.sym} 2420 2230 0 0 {name=l430 lab=TRIM4B}
C {devices/lab_pin.sym} 2420 2200 0 0 {name=l431 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2500 0 0 {name=MIN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2470 0 0 {name=l432 lab=TRIM4B}
C {devices/lab_pin.sym} 2380 2500 0 0 {name=l433 lab=TRIM4}
C {devices/lab_pin.sym} 2420 2530 0 0 {name=l434 lab=VSSA}
C {devices/lab_pin.sym} 2420 2500 0 0 {name=l435 lab=VSSA}
C {devices/capa.sym} 2500 1800 0 0 {name=CW10 m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2500 1770 0 0 {name=l436 lab=NG}
C {devices/lab_pin.sym} 2500 1830 0 0 {name=l437 lab=VSSA}
C {devices/capa.sym} 2600 1800 0 0 {name=CW11 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l438 lab=GC}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l439 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l900 lab=GI}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l901 lab=VSSA}
T {MFI and MSI are five copies each: 13 uA at tt, so the follower's 1/gm (3 kohm) restores VCMI within phase 1 after the top plates return from the virtual ground} 1600 810 0 0 0.2 0.2 {}
T {CG (about 1.8 pF) and the divider (0.84 Mohm at tt: RA 2.08, RB 1.31 Mohm) put a pole near 105 kHz in the path of VDDA ripple to VCMI} 1900 1100 0 0 0.2 0.2 {}
