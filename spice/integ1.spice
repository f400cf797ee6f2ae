* First integrator: sampling array, bottom-plate switches, Cint1 and ota1
.subckt integ1 VDDA VSSA VBE1 VBE2 VCMI VCMO IB OUTP OUTN
+ P1 P1B P2 P2B P1E P1EB P2E P2EB E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B
+ CHOP CHOPB RST RSTB

* OTA
xota VDDA VSSA IB INP INN OUTP OUTN VCMO CHOP CHOPB P1 P1B P2 P2B ota1

* TOP PLATES
* Both halves reset to VCMI on the early phase 1 and join the virtual grounds on the early phase 2,
* so the top plates open before any bottom plate moves.
xtp1n TOPP P1E VCMI VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp1p TOPP P1EB VCMI VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1n TOPN P1E VCMI VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1p TOPN P1EB VCMI VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2n TOPP P2E INP VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2p TOPP P2EB INP VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2n TOPN P2E INN VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2p TOPN P2EB INN VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DELTA-VBE UNITS, P HALF
* 14 units of 0.2 pF (alpha); separate instances so that their mismatch acts. Both halves step in
* every sample, which doubles the charge, so the units are half of Cint1's 0.4 pF and U1 steps as
* before. Full-size units over a doubled Cint1 loaded OTA1 twice as much and lost 10 LSB at ss_cold.
xcpd1 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd2 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd3 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd4 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd5 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd6 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd7 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd8 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd9 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd10 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd11 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd12 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd13 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcpd14 TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* DELTA-VBE UNITS, N HALF
xcnd1 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd2 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd3 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd4 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd5 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd6 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd7 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd8 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd9 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd10 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd11 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd12 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd13 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnd14 TOPN BND sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* VBE UNITS
xcpv TOPP BPV sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xcnv TOPN BNV sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* BOTTOM-PLATE SWITCHES
* LVT transmission gates: at ss_cold and 1.62 V a standard-threshold gate passing 0.8 V is
* 31 kOhm (220 kOhm at 0.87 V), the LVT one 2.5 kOhm. Off, with 55 mV across at ff_hot, the
* LVT gate leaks 33 pA. 4/8 um for the 2.8 pF banks, 1/2 um for the 0.2 pF units.
* The two delta-VBE banks share E3 and E4 with their destinations swapped, so they always
* step in opposite directions and the top plates' common mode stays put.
xbpd1n BPD E3 VBE1 VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd1p BPD E3B VBE1 VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpd2n BPD E4 VBE2 VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd2p BPD E4B VBE2 VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbnd2n BND E3 VBE2 VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnd2p BND E3B VBE2 VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbnd1n BND E4 VBE1 VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnd1p BND E4B VBE1 VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpv0 BPV E5 VSSA VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpv1n BPV E6 VBE1 VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpv1p BPV E6B VBE1 VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnv0 BNV E7 VSSA VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnv1n BNV E8 VBE1 VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnv1p BNV E8B VBE1 VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATING CAPACITORS
* Cint1 = 8 units of 14 x 14 um (3.2 pF) a side, top plate on the virtual ground.
xcip1 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip2 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip3 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip4 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip5 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip6 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip7 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcip8 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin1 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin2 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin3 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin4 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin5 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin6 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin7 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin8 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* RESET
* The outputs are shorted together and both inputs go to VCMI, which empties Cint and keeps the
* input pair at its working common mode. Shorting each Cint instead would put the inputs at VCMO.
xrpn INP RST VCMI VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpp INP RSTB VCMI VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnn INN RST VCMI VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnp INN RSTB VCMI VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron OUTP RST OUTN VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop OUTP RSTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE-LOAD ESTIMATES
cwtp TOPP VSSA 150f
cwtn TOPN VSSA 150f
cwip INP VSSA 100f
cwin INN VSSA 100f
cwbpd BPD VSSA 200f
cwbnd BND VSSA 200f
cwbpv BPV VSSA 30f
cwbnv BNV VSSA 30f
cwop OUTP VSSA 60f
cwon OUTN VSSA 60f
.ends integ1
