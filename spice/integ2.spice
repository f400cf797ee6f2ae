* Second integrator: samples U1 in phase 2, integrates in phase 1
.subckt integ2 VDDA VSSA VCMI VCMO IB U1P U1N OUTP OUTN
+ P1 P1B P2 P2B P1E P1EB P2E P2EB RST RSTB

* OTA
xota VDDA VSSA IB INP INN OUTP OUTN VCMO P1 P1B P2 P2B ota2

* SAMPLING CAPACITORS
* Cs2 = 0.25 pF a side. Each top plate goes to the opposite input, so U2 grows with U1.
xcsp TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* SAMPLE U1 (PHASE 2)
* U1 sits near VCMO (0.8 to 1 V), so its switches are LVT like integ1's.
xsp1n BOTP P2 U1P VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p BOTP P2B U1P VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1n BOTN P2 U1N VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1p BOTN P2B U1N VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpcn TOPP P2E VCMI VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpcp TOPP P2EB VCMI VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtncn TOPN P2E VCMI VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtncp TOPN P2EB VCMI VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATE (PHASE 1)
* The bottom plates are shorted together, which takes only the differential part of U1.
xshn BOTP P1 BOTN VSSA sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp BOTP P1B BOTN VDDA sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpin TOPP P1E INN VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpip TOPP P1EB INN VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnin TOPN P1E INP VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnip TOPN P1EB INP VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING CAPACITORS
* Cint2 = two sampling units (0.5 pF), so a2 = 0.5 follows the unit ratio.
xcip1 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcip2 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin1 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin2 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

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
cwtp TOPP VSSA 20f
cwtn TOPN VSSA 20f
cwbp BOTP VSSA 20f
cwbn BOTN VSSA 20f
cwip INP VSSA 20f
cwin INN VSSA 20f
cwop OUTP VSSA 40f
cwon OUTN VSSA 40f
.ends integ2
