v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNIT CURRENT SOURCES} -40 -120 0 0 0.3 0.3 {}
T {20/15 units: 300 um2 each keeps the 1:5 ratio near 0.15 % sigma per unit} -40 -90 0 0 0.2 0.2 {}
T {LVT cascodes: a standard-VT cascode gate would sit below ground at ss, 1.62 V, -40 C} -40 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU1 L=15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBPF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MU2 L=15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VBPF}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=S2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU3 L=15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VBPF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=S3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MU4 L=15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=VBPF}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=S4}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MU5 L=15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=VBPF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=S5}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MU6 L=15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=VBPF}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=S6}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
T {CASCODES} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MC1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=S1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=VBCF}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=VBE1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MC2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 lab=S2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=VBCF}
C {devices/lab_pin.sym} 220 230 0 0 {name=l31 lab=VBE2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MC3 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l33 lab=S3}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=VBCF}
C {devices/lab_pin.sym} 420 230 0 0 {name=l35 lab=VBE2}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MC4 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=S4}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=VBCF}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=VBE2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MC5 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 lab=S5}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 lab=VBCF}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 lab=VBE2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MC6 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l45 lab=S6}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 lab=VBCF}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l47 lab=VBE2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDDA}
T {No wire-load estimates here: the drawn block is simulated from its extracted layout} -40 -160 0 0 0.2 0.2 {}
T {SUBSTRATE PNP PAIR} -40 330 0 0 0.3 0.3 {}
T {four W3p40 devices a side, so Q2 runs at 10 uA each, well below the knee current} -40 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 450 0 0 {name=Q1A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l49 lab=VBE1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} 20 480 0 0 {name=l51 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 200 450 0 0 {name=Q1B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 0 {name=l52 lab=VBE1}
C {devices/lab_pin.sym} 180 450 0 0 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 220 480 0 0 {name=l54 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 400 450 0 0 {name=Q1C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l55 lab=VBE1}
C {devices/lab_pin.sym} 380 450 0 0 {name=l56 lab=VSSA}
C {devices/lab_pin.sym} 420 480 0 0 {name=l57 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 600 450 0 0 {name=Q1D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l58 lab=VBE1}
C {devices/lab_pin.sym} 580 450 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 620 480 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 800 450 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l61 lab=VBE2}
C {devices/lab_pin.sym} 780 450 0 0 {name=l62 lab=VSSA}
C {devices/lab_pin.sym} 820 480 0 0 {name=l63 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 1000 450 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l64 lab=VBE2}
C {devices/lab_pin.sym} 980 450 0 0 {name=l65 lab=VSSA}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l66 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 1200 450 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l67 lab=VBE2}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l68 lab=VSSA}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l69 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 1400 450 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l70 lab=VBE2}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l72 lab=VSSA}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=VBPF}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=VBCF}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=VBE1}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=VBE2}
