v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFERS} -40 -250 0 0 0.3 0.3 {}
T {PHASE GATING} -40 290 0 0 0.3 0.3 {}
T {ARRAY SWITCH ENABLES} -40 790 0 0 0.3 0.3 {}
T {Enables of the integ1 bottom-plate switches (T = TEST latched, S = selection, A = P2.S, BN = P2.!S):
E3  BND to VBE2   !T.(P1 + A)
E4  BND to VBE1   T + BN
E5  BPV to VSSA   !T + A
E6  BPV to VBE1   T.(P1 + BN)
E7  BNV to VSSA   BN + !T.P1
E8  BNV to VBE1   A + T.P1
BPD sits on VBE2 (TB) or VBE1 (TP) for the whole conversion.} 1900 300 0 0 0.2 0.2 {}
T {S changes only at the falling CLK edge, about 15 ns before P2 rises,
so the P2 terms are free of glitches. Every phase-1 plate connection is fixed.} 1900 560 0 0 0.2 0.2 {}
T {VSSA switches (E5, E7) are single NMOS and need no complement.} 1900 640 0 0 0.2 0.2 {}
T {Minimum gates. Complement drivers 1/2 um: each drives two TG gates of a few um.} 1900 700 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=T}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=CHOPI}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=RSTI}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=P1}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=P2}
C {devices/opin.sym} 2600 -300 0 0 {name=p7 lab=E3}
C {devices/opin.sym} 2600 -270 0 0 {name=p8 lab=E3B}
C {devices/opin.sym} 2600 -240 0 0 {name=p9 lab=E4}
C {devices/opin.sym} 2600 -210 0 0 {name=p10 lab=E4B}
C {devices/opin.sym} 2600 -180 0 0 {name=p11 lab=E5}
C {devices/opin.sym} 2600 -150 0 0 {name=p12 lab=E6}
C {devices/opin.sym} 2600 -120 0 0 {name=p13 lab=E6B}
C {devices/opin.sym} 2600 -90 0 0 {name=p14 lab=E7}
C {devices/opin.sym} 2600 -60 0 0 {name=p15 lab=E8}
C {devices/opin.sym} 2600 -30 0 0 {name=p16 lab=E8B}
C {devices/opin.sym} 2600 0 0 0 {name=p17 lab=TP}
C {devices/opin.sym} 2600 30 0 0 {name=p18 lab=TB}
C {devices/opin.sym} 2600 60 0 0 {name=p19 lab=CHOP}
C {devices/opin.sym} 2600 90 0 0 {name=p20 lab=CHOPB}
C {devices/opin.sym} 2600 120 0 0 {name=p21 lab=RST}
C {devices/opin.sym} 2600 150 0 0 {name=p22 lab=RSTB}
C {devices/iopin.sym} 2600 180 0 0 {name=p23 lab=VDDA}
C {devices/iopin.sym} 2600 210 0 0 {name=p24 lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=g1a lab=VDDA}
C {devices/lab_pin.sym} -20 -60 0 0 {name=g1b lab=S}
C {devices/lab_pin.sym} 20 -30 0 0 {name=g1c lab=SB}
C {devices/lab_pin.sym} 20 -60 0 0 {name=g1d lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=g1e lab=SB}
C {devices/lab_pin.sym} -20 30 0 0 {name=g1f lab=S}
C {devices/lab_pin.sym} 20 60 0 0 {name=g1g lab=VSSA}
C {devices/lab_pin.sym} 20 30 0 0 {name=g1h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 30 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=g2a lab=VDDA}
C {devices/lab_pin.sym} 280 -60 0 0 {name=g2b lab=SB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=g2c lab=SP}
C {devices/lab_pin.sym} 320 -60 0 0 {name=g2d lab=VDDA}
C {devices/lab_pin.sym} 320 0 0 0 {name=g2e lab=SP}
C {devices/lab_pin.sym} 280 30 0 0 {name=g2f lab=SB}
C {devices/lab_pin.sym} 320 60 0 0 {name=g2g lab=VSSA}
C {devices/lab_pin.sym} 320 30 0 0 {name=g2h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=g3a lab=VDDA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=g3b lab=T}
C {devices/lab_pin.sym} 620 -30 0 0 {name=g3c lab=TB}
C {devices/lab_pin.sym} 620 -60 0 0 {name=g3d lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=g3e lab=TB}
C {devices/lab_pin.sym} 580 30 0 0 {name=g3f lab=T}
C {devices/lab_pin.sym} 620 60 0 0 {name=g3g lab=VSSA}
C {devices/lab_pin.sym} 620 30 0 0 {name=g3h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 30 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=g4a lab=VDDA}
C {devices/lab_pin.sym} 880 -60 0 0 {name=g4b lab=TB}
C {devices/lab_pin.sym} 920 -30 0 0 {name=g4c lab=TP}
C {devices/lab_pin.sym} 920 -60 0 0 {name=g4d lab=VDDA}
C {devices/lab_pin.sym} 920 0 0 0 {name=g4e lab=TP}
C {devices/lab_pin.sym} 880 30 0 0 {name=g4f lab=TB}
C {devices/lab_pin.sym} 920 60 0 0 {name=g4g lab=VSSA}
C {devices/lab_pin.sym} 920 30 0 0 {name=g4h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 30 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=g5a lab=VDDA}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=g5b lab=CHOPI}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=g5c lab=CHOPB}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=g5d lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=g5e lab=CHOPB}
C {devices/lab_pin.sym} 1180 30 0 0 {name=g5f lab=CHOPI}
C {devices/lab_pin.sym} 1220 60 0 0 {name=g5g lab=VSSA}
C {devices/lab_pin.sym} 1220 30 0 0 {name=g5h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 30 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=g6a lab=VDDA}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=g6b lab=CHOPB}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=g6c lab=CHOP}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=g6d lab=VDDA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=g6e lab=CHOP}
C {devices/lab_pin.sym} 1480 30 0 0 {name=g6f lab=CHOPB}
C {devices/lab_pin.sym} 1520 60 0 0 {name=g6g lab=VSSA}
C {devices/lab_pin.sym} 1520 30 0 0 {name=g6h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 30 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=g7a lab=VDDA}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=g7b lab=RSTI}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=g7c lab=RSTB}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=g7d lab=VDDA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=g7e lab=RSTB}
C {devices/lab_pin.sym} 1780 30 0 0 {name=g7f lab=RSTI}
C {devices/lab_pin.sym} 1820 60 0 0 {name=g7g lab=VSSA}
C {devices/lab_pin.sym} 1820 30 0 0 {name=g7h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -60 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 30 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 0 {name=g8a lab=VDDA}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=g8b lab=RSTB}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=g8c lab=RST}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=g8d lab=VDDA}
C {devices/lab_pin.sym} 2120 0 0 0 {name=g8e lab=RST}
C {devices/lab_pin.sym} 2080 30 0 0 {name=g8f lab=RSTB}
C {devices/lab_pin.sym} 2120 60 0 0 {name=g8g lab=VSSA}
C {devices/lab_pin.sym} 2120 30 0 0 {name=g8h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP9A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MP9B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 530 0 0 {name=MN9A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN9B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=g9a lab=VDDA}
C {devices/lab_pin.sym} -20 440 0 0 {name=g9b lab=P2}
C {devices/lab_pin.sym} 20 470 0 0 {name=g9c lab=NA}
C {devices/lab_pin.sym} 20 440 0 0 {name=g9d lab=VDDA}
C {devices/lab_pin.sym} 120 410 0 0 {name=g9e lab=VDDA}
C {devices/lab_pin.sym} 80 440 0 0 {name=g9f lab=SP}
C {devices/lab_pin.sym} 120 470 0 0 {name=g9g lab=NA}
C {devices/lab_pin.sym} 120 440 0 0 {name=g9h lab=VDDA}
C {devices/lab_pin.sym} 20 500 0 0 {name=g9i lab=NA}
C {devices/lab_pin.sym} -20 530 0 0 {name=g9j lab=P2}
C {devices/lab_pin.sym} 20 560 0 0 {name=g9k lab=X9}
C {devices/lab_pin.sym} 20 530 0 0 {name=g9l lab=VSSA}
C {devices/lab_pin.sym} 20 590 0 0 {name=g9m lab=X9}
C {devices/lab_pin.sym} -20 620 0 0 {name=g9n lab=SP}
C {devices/lab_pin.sym} 20 650 0 0 {name=g9o lab=VSSA}
C {devices/lab_pin.sym} 20 620 0 0 {name=g9p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 530 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=g10a lab=VDDA}
C {devices/lab_pin.sym} 280 440 0 0 {name=g10b lab=NA}
C {devices/lab_pin.sym} 320 470 0 0 {name=g10c lab=A}
C {devices/lab_pin.sym} 320 440 0 0 {name=g10d lab=VDDA}
C {devices/lab_pin.sym} 320 500 0 0 {name=g10e lab=A}
C {devices/lab_pin.sym} 280 530 0 0 {name=g10f lab=NA}
C {devices/lab_pin.sym} 320 560 0 0 {name=g10g lab=VSSA}
C {devices/lab_pin.sym} 320 530 0 0 {name=g10h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MP11A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MP11B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 530 0 0 {name=MN11A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MN11B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 0 {name=g11a lab=VDDA}
C {devices/lab_pin.sym} 580 440 0 0 {name=g11b lab=P2}
C {devices/lab_pin.sym} 620 470 0 0 {name=g11c lab=NBN}
C {devices/lab_pin.sym} 620 440 0 0 {name=g11d lab=VDDA}
C {devices/lab_pin.sym} 720 410 0 0 {name=g11e lab=VDDA}
C {devices/lab_pin.sym} 680 440 0 0 {name=g11f lab=SB}
C {devices/lab_pin.sym} 720 470 0 0 {name=g11g lab=NBN}
C {devices/lab_pin.sym} 720 440 0 0 {name=g11h lab=VDDA}
C {devices/lab_pin.sym} 620 500 0 0 {name=g11i lab=NBN}
C {devices/lab_pin.sym} 580 530 0 0 {name=g11j lab=P2}
C {devices/lab_pin.sym} 620 560 0 0 {name=g11k lab=X11}
C {devices/lab_pin.sym} 620 530 0 0 {name=g11l lab=VSSA}
C {devices/lab_pin.sym} 620 590 0 0 {name=g11m lab=X11}
C {devices/lab_pin.sym} 580 620 0 0 {name=g11n lab=SB}
C {devices/lab_pin.sym} 620 650 0 0 {name=g11o lab=VSSA}
C {devices/lab_pin.sym} 620 620 0 0 {name=g11p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 530 0 0 {name=MN12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 0 {name=g12a lab=VDDA}
C {devices/lab_pin.sym} 880 440 0 0 {name=g12b lab=NBN}
C {devices/lab_pin.sym} 920 470 0 0 {name=g12c lab=BN}
C {devices/lab_pin.sym} 920 440 0 0 {name=g12d lab=VDDA}
C {devices/lab_pin.sym} 920 500 0 0 {name=g12e lab=BN}
C {devices/lab_pin.sym} 880 530 0 0 {name=g12f lab=NBN}
C {devices/lab_pin.sym} 920 560 0 0 {name=g12g lab=VSSA}
C {devices/lab_pin.sym} 920 530 0 0 {name=g12h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MP13A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MP13B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 530 0 0 {name=MN13A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MN13B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 0 {name=g13a lab=VDDA}
C {devices/lab_pin.sym} 1180 440 0 0 {name=g13b lab=TB}
C {devices/lab_pin.sym} 1220 470 0 0 {name=g13c lab=N7}
C {devices/lab_pin.sym} 1220 440 0 0 {name=g13d lab=VDDA}
C {devices/lab_pin.sym} 1320 410 0 0 {name=g13e lab=VDDA}
C {devices/lab_pin.sym} 1280 440 0 0 {name=g13f lab=P1}
C {devices/lab_pin.sym} 1320 470 0 0 {name=g13g lab=N7}
C {devices/lab_pin.sym} 1320 440 0 0 {name=g13h lab=VDDA}
C {devices/lab_pin.sym} 1220 500 0 0 {name=g13i lab=N7}
C {devices/lab_pin.sym} 1180 530 0 0 {name=g13j lab=TB}
C {devices/lab_pin.sym} 1220 560 0 0 {name=g13k lab=X13}
C {devices/lab_pin.sym} 1220 530 0 0 {name=g13l lab=VSSA}
C {devices/lab_pin.sym} 1220 590 0 0 {name=g13m lab=X13}
C {devices/lab_pin.sym} 1180 620 0 0 {name=g13n lab=P1}
C {devices/lab_pin.sym} 1220 650 0 0 {name=g13o lab=VSSA}
C {devices/lab_pin.sym} 1220 620 0 0 {name=g13p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MP14A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MP14B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 530 0 0 {name=MN14A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MN14B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 0 {name=g14a lab=VDDA}
C {devices/lab_pin.sym} 1480 440 0 0 {name=g14b lab=TP}
C {devices/lab_pin.sym} 1520 470 0 0 {name=g14c lab=N8}
C {devices/lab_pin.sym} 1520 440 0 0 {name=g14d lab=VDDA}
C {devices/lab_pin.sym} 1620 410 0 0 {name=g14e lab=VDDA}
C {devices/lab_pin.sym} 1580 440 0 0 {name=g14f lab=P1}
C {devices/lab_pin.sym} 1620 470 0 0 {name=g14g lab=N8}
C {devices/lab_pin.sym} 1620 440 0 0 {name=g14h lab=VDDA}
C {devices/lab_pin.sym} 1520 500 0 0 {name=g14i lab=N8}
C {devices/lab_pin.sym} 1480 530 0 0 {name=g14j lab=TP}
C {devices/lab_pin.sym} 1520 560 0 0 {name=g14k lab=X14}
C {devices/lab_pin.sym} 1520 530 0 0 {name=g14l lab=VSSA}
C {devices/lab_pin.sym} 1520 590 0 0 {name=g14m lab=X14}
C {devices/lab_pin.sym} 1480 620 0 0 {name=g14n lab=P1}
C {devices/lab_pin.sym} 1520 650 0 0 {name=g14o lab=VSSA}
C {devices/lab_pin.sym} 1520 620 0 0 {name=g14p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MP15A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MP15B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1030 0 0 {name=MN15A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1030 0 0 {name=MN15B L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=g15a lab=VDDA}
C {devices/lab_pin.sym} -20 850 0 0 {name=g15b lab=P1}
C {devices/lab_pin.sym} 20 880 0 0 {name=g15c lab=X15}
C {devices/lab_pin.sym} 20 850 0 0 {name=g15d lab=VDDA}
C {devices/lab_pin.sym} 20 910 0 0 {name=g15e lab=X15}
C {devices/lab_pin.sym} -20 940 0 0 {name=g15f lab=A}
C {devices/lab_pin.sym} 20 970 0 0 {name=g15g lab=O1}
C {devices/lab_pin.sym} 20 940 0 0 {name=g15h lab=VDDA}
C {devices/lab_pin.sym} 20 1000 0 0 {name=g15i lab=O1}
C {devices/lab_pin.sym} -20 1030 0 0 {name=g15j lab=P1}
C {devices/lab_pin.sym} 20 1060 0 0 {name=g15k lab=VSSA}
C {devices/lab_pin.sym} 20 1030 0 0 {name=g15l lab=VSSA}
C {devices/lab_pin.sym} 120 1000 0 0 {name=g15m lab=O1}
C {devices/lab_pin.sym} 80 1030 0 0 {name=g15n lab=A}
C {devices/lab_pin.sym} 120 1060 0 0 {name=g15o lab=VSSA}
C {devices/lab_pin.sym} 120 1030 0 0 {name=g15p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=MP16A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 940 0 0 {name=MP16B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1030 0 0 {name=MN16A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1030 0 0 {name=MN16B L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 0 {name=g16a lab=VDDA}
C {devices/lab_pin.sym} 280 850 0 0 {name=g16b lab=TP}
C {devices/lab_pin.sym} 320 880 0 0 {name=g16c lab=X16}
C {devices/lab_pin.sym} 320 850 0 0 {name=g16d lab=VDDA}
C {devices/lab_pin.sym} 320 910 0 0 {name=g16e lab=X16}
C {devices/lab_pin.sym} 280 940 0 0 {name=g16f lab=O1}
C {devices/lab_pin.sym} 320 970 0 0 {name=g16g lab=E3}
C {devices/lab_pin.sym} 320 940 0 0 {name=g16h lab=VDDA}
C {devices/lab_pin.sym} 320 1000 0 0 {name=g16i lab=E3}
C {devices/lab_pin.sym} 280 1030 0 0 {name=g16j lab=TP}
C {devices/lab_pin.sym} 320 1060 0 0 {name=g16k lab=VSSA}
C {devices/lab_pin.sym} 320 1030 0 0 {name=g16l lab=VSSA}
C {devices/lab_pin.sym} 420 1000 0 0 {name=g16m lab=E3}
C {devices/lab_pin.sym} 380 1030 0 0 {name=g16n lab=O1}
C {devices/lab_pin.sym} 420 1060 0 0 {name=g16o lab=VSSA}
C {devices/lab_pin.sym} 420 1030 0 0 {name=g16p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MP17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1030 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=g17a lab=VDDA}
C {devices/lab_pin.sym} 580 940 0 0 {name=g17b lab=E3}
C {devices/lab_pin.sym} 620 970 0 0 {name=g17c lab=E3B}
C {devices/lab_pin.sym} 620 940 0 0 {name=g17d lab=VDDA}
C {devices/lab_pin.sym} 620 1000 0 0 {name=g17e lab=E3B}
C {devices/lab_pin.sym} 580 1030 0 0 {name=g17f lab=E3}
C {devices/lab_pin.sym} 620 1060 0 0 {name=g17g lab=VSSA}
C {devices/lab_pin.sym} 620 1030 0 0 {name=g17h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 900 940 0 0 {name=MP18A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 940 0 0 {name=MP18B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1030 0 0 {name=MN18A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MN18B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 910 0 0 {name=g18a lab=VDDA}
C {devices/lab_pin.sym} 880 940 0 0 {name=g18b lab=TB}
C {devices/lab_pin.sym} 920 970 0 0 {name=g18c lab=E4}
C {devices/lab_pin.sym} 920 940 0 0 {name=g18d lab=VDDA}
C {devices/lab_pin.sym} 1020 910 0 0 {name=g18e lab=VDDA}
C {devices/lab_pin.sym} 980 940 0 0 {name=g18f lab=NBN}
C {devices/lab_pin.sym} 1020 970 0 0 {name=g18g lab=E4}
C {devices/lab_pin.sym} 1020 940 0 0 {name=g18h lab=VDDA}
C {devices/lab_pin.sym} 920 1000 0 0 {name=g18i lab=E4}
C {devices/lab_pin.sym} 880 1030 0 0 {name=g18j lab=TB}
C {devices/lab_pin.sym} 920 1060 0 0 {name=g18k lab=X18}
C {devices/lab_pin.sym} 920 1030 0 0 {name=g18l lab=VSSA}
C {devices/lab_pin.sym} 920 1090 0 0 {name=g18m lab=X18}
C {devices/lab_pin.sym} 880 1120 0 0 {name=g18n lab=NBN}
C {devices/lab_pin.sym} 920 1150 0 0 {name=g18o lab=VSSA}
C {devices/lab_pin.sym} 920 1120 0 0 {name=g18p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1200 940 0 0 {name=MP19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1030 0 0 {name=MN19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 910 0 0 {name=g19a lab=VDDA}
C {devices/lab_pin.sym} 1180 940 0 0 {name=g19b lab=E4}
C {devices/lab_pin.sym} 1220 970 0 0 {name=g19c lab=E4B}
C {devices/lab_pin.sym} 1220 940 0 0 {name=g19d lab=VDDA}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=g19e lab=E4B}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=g19f lab=E4}
C {devices/lab_pin.sym} 1220 1060 0 0 {name=g19g lab=VSSA}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=g19h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 940 0 0 {name=MP20A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 940 0 0 {name=MP20B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1030 0 0 {name=MN20A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1120 0 0 {name=MN20B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 910 0 0 {name=g20a lab=VDDA}
C {devices/lab_pin.sym} 1480 940 0 0 {name=g20b lab=TP}
C {devices/lab_pin.sym} 1520 970 0 0 {name=g20c lab=E5}
C {devices/lab_pin.sym} 1520 940 0 0 {name=g20d lab=VDDA}
C {devices/lab_pin.sym} 1620 910 0 0 {name=g20e lab=VDDA}
C {devices/lab_pin.sym} 1580 940 0 0 {name=g20f lab=NA}
C {devices/lab_pin.sym} 1620 970 0 0 {name=g20g lab=E5}
C {devices/lab_pin.sym} 1620 940 0 0 {name=g20h lab=VDDA}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=g20i lab=E5}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=g20j lab=TP}
C {devices/lab_pin.sym} 1520 1060 0 0 {name=g20k lab=X20}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=g20l lab=VSSA}
C {devices/lab_pin.sym} 1520 1090 0 0 {name=g20m lab=X20}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=g20n lab=NA}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=g20o lab=VSSA}
C {devices/lab_pin.sym} 1520 1120 0 0 {name=g20p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MP21A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP21B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1530 0 0 {name=MN21A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1530 0 0 {name=MN21B L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=g21a lab=VDDA}
C {devices/lab_pin.sym} -20 1350 0 0 {name=g21b lab=P1}
C {devices/lab_pin.sym} 20 1380 0 0 {name=g21c lab=X21}
C {devices/lab_pin.sym} 20 1350 0 0 {name=g21d lab=VDDA}
C {devices/lab_pin.sym} 20 1410 0 0 {name=g21e lab=X21}
C {devices/lab_pin.sym} -20 1440 0 0 {name=g21f lab=BN}
C {devices/lab_pin.sym} 20 1470 0 0 {name=g21g lab=O2}
C {devices/lab_pin.sym} 20 1440 0 0 {name=g21h lab=VDDA}
C {devices/lab_pin.sym} 20 1500 0 0 {name=g21i lab=O2}
C {devices/lab_pin.sym} -20 1530 0 0 {name=g21j lab=P1}
C {devices/lab_pin.sym} 20 1560 0 0 {name=g21k lab=VSSA}
C {devices/lab_pin.sym} 20 1530 0 0 {name=g21l lab=VSSA}
C {devices/lab_pin.sym} 120 1500 0 0 {name=g21m lab=O2}
C {devices/lab_pin.sym} 80 1530 0 0 {name=g21n lab=BN}
C {devices/lab_pin.sym} 120 1560 0 0 {name=g21o lab=VSSA}
C {devices/lab_pin.sym} 120 1530 0 0 {name=g21p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 300 1350 0 0 {name=MP22A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=MP22B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1530 0 0 {name=MN22A L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1530 0 0 {name=MN22B L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1320 0 0 {name=g22a lab=VDDA}
C {devices/lab_pin.sym} 280 1350 0 0 {name=g22b lab=TB}
C {devices/lab_pin.sym} 320 1380 0 0 {name=g22c lab=X22}
C {devices/lab_pin.sym} 320 1350 0 0 {name=g22d lab=VDDA}
C {devices/lab_pin.sym} 320 1410 0 0 {name=g22e lab=X22}
C {devices/lab_pin.sym} 280 1440 0 0 {name=g22f lab=O2}
C {devices/lab_pin.sym} 320 1470 0 0 {name=g22g lab=E6}
C {devices/lab_pin.sym} 320 1440 0 0 {name=g22h lab=VDDA}
C {devices/lab_pin.sym} 320 1500 0 0 {name=g22i lab=E6}
C {devices/lab_pin.sym} 280 1530 0 0 {name=g22j lab=TB}
C {devices/lab_pin.sym} 320 1560 0 0 {name=g22k lab=VSSA}
C {devices/lab_pin.sym} 320 1530 0 0 {name=g22l lab=VSSA}
C {devices/lab_pin.sym} 420 1500 0 0 {name=g22m lab=E6}
C {devices/lab_pin.sym} 380 1530 0 0 {name=g22n lab=O2}
C {devices/lab_pin.sym} 420 1560 0 0 {name=g22o lab=VSSA}
C {devices/lab_pin.sym} 420 1530 0 0 {name=g22p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MP23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1530 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 0 {name=g23a lab=VDDA}
C {devices/lab_pin.sym} 580 1440 0 0 {name=g23b lab=E6}
C {devices/lab_pin.sym} 620 1470 0 0 {name=g23c lab=E6B}
C {devices/lab_pin.sym} 620 1440 0 0 {name=g23d lab=VDDA}
C {devices/lab_pin.sym} 620 1500 0 0 {name=g23e lab=E6B}
C {devices/lab_pin.sym} 580 1530 0 0 {name=g23f lab=E6}
C {devices/lab_pin.sym} 620 1560 0 0 {name=g23g lab=VSSA}
C {devices/lab_pin.sym} 620 1530 0 0 {name=g23h lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MP24A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MP24B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1530 0 0 {name=MN24A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1620 0 0 {name=MN24B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1410 0 0 {name=g24a lab=VDDA}
C {devices/lab_pin.sym} 880 1440 0 0 {name=g24b lab=NBN}
C {devices/lab_pin.sym} 920 1470 0 0 {name=g24c lab=E7}
C {devices/lab_pin.sym} 920 1440 0 0 {name=g24d lab=VDDA}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=g24e lab=VDDA}
C {devices/lab_pin.sym} 980 1440 0 0 {name=g24f lab=N7}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=g24g lab=E7}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=g24h lab=VDDA}
C {devices/lab_pin.sym} 920 1500 0 0 {name=g24i lab=E7}
C {devices/lab_pin.sym} 880 1530 0 0 {name=g24j lab=NBN}
C {devices/lab_pin.sym} 920 1560 0 0 {name=g24k lab=X24}
C {devices/lab_pin.sym} 920 1530 0 0 {name=g24l lab=VSSA}
C {devices/lab_pin.sym} 920 1590 0 0 {name=g24m lab=X24}
C {devices/lab_pin.sym} 880 1620 0 0 {name=g24n lab=N7}
C {devices/lab_pin.sym} 920 1650 0 0 {name=g24o lab=VSSA}
C {devices/lab_pin.sym} 920 1620 0 0 {name=g24p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MP25A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=MP25B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1530 0 0 {name=MN25A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1620 0 0 {name=MN25B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=g25a lab=VDDA}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=g25b lab=NA}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=g25c lab=E8}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=g25d lab=VDDA}
C {devices/lab_pin.sym} 1320 1410 0 0 {name=g25e lab=VDDA}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=g25f lab=N8}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=g25g lab=E8}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=g25h lab=VDDA}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=g25i lab=E8}
C {devices/lab_pin.sym} 1180 1530 0 0 {name=g25j lab=NA}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=g25k lab=X25}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=g25l lab=VSSA}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=g25m lab=X25}
C {devices/lab_pin.sym} 1180 1620 0 0 {name=g25n lab=N8}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=g25o lab=VSSA}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=g25p lab=VSSA}

C {sky130_fd_pr/pfet_01v8.sym} 1500 1440 0 0 {name=MP26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1530 0 0 {name=MN26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1410 0 0 {name=g26a lab=VDDA}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=g26b lab=E8}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=g26c lab=E8B}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=g26d lab=VDDA}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=g26e lab=E8B}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=g26f lab=E8}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=g26g lab=VSSA}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=g26h lab=VSSA}

T {wire-load estimates, 20 fF an enable line} 1900 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 1000 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 1900 970 0 0 {name=w1 lab=E3}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=w2 lab=VSSA}
C {devices/capa.sym} 2000 1000 0 0 {name=CW2 m=1 value=20f}
C {devices/lab_pin.sym} 2000 970 0 0 {name=w3 lab=E4}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=w4 lab=VSSA}
C {devices/capa.sym} 2100 1000 0 0 {name=CW3 m=1 value=20f}
C {devices/lab_pin.sym} 2100 970 0 0 {name=w5 lab=E5}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=w6 lab=VSSA}
C {devices/capa.sym} 2200 1000 0 0 {name=CW4 m=1 value=20f}
C {devices/lab_pin.sym} 2200 970 0 0 {name=w7 lab=E6}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=w8 lab=VSSA}
C {devices/capa.sym} 2300 1000 0 0 {name=CW5 m=1 value=20f}
C {devices/lab_pin.sym} 2300 970 0 0 {name=w9 lab=E7}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=w10 lab=VSSA}
C {devices/capa.sym} 2400 1000 0 0 {name=CW6 m=1 value=20f}
C {devices/lab_pin.sym} 2400 970 0 0 {name=w11 lab=E8}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=w12 lab=VSSA}
