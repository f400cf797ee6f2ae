* Temperature-sensor macro: analog core and controller
.subckt tsense_core VDDA VSSA VDDD CLK RST_N START NSEL K8 K7 K6 K5 K4 K3 K2 K1 K0 TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE KERR

* BIAS AND FRONT END
xbias VDDA VSSA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias
xfe VDDA VSSA VBPF VBCF VBE1 VBE2 frontend

* CLOCKS AND SWITCH DRIVERS
xclk CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CMPCLK VDDA VSSA clockgen
xdrv S TESTQ CHOPI RSTI P1 P2 VP1 VN1 VP2 VN2 E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B CHOP CHOPB RST RSTB
+ VDDA VSSA swdrive

* LOOP
xint1 VDDA VSSA VBE1 VBE2 VCMI VCMO IB1 U1P U1N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B
+ CHOP CHOPB RST RSTB integ1
xint2 VDDA VSSA VCMI VCMO IB2 U1P U1N U2P U2N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB RST RSTB integ2
xcmp CMPCLK U1P U1N U2P U2N Y VDDA VSSA comparator

* CONTROLLER
xctrl CLK RST_N START NSEL K8 K7 K6 K5 K4 K3 K2 K1 K0 TEST Y
+ D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DONE KERR S CHOPI RSTI TESTQ VP1 VN1 VP2 VN2 tsense_ctrl
.ends tsense_core
