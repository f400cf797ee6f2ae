* Analog core without the controller for the model's charge transfer: the selections are forced.
.param xhigh_temp = 27
.param code = 16

* SUPPLY AND TRIM
vdd VDDA 0 {vdd}
vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
rt4 t4s TRIM4 1k
rt3 t3s TRIM3 1k
rt2 t2s TRIM2 1k
rt1 t1s TRIM1 1k
rt0 t0s TRIM0 1k

* CLOCK AND CONTROLS
* Rising CLK edges at 0.5 us + n us. Reset is released 0.3 ns after the rising edge at 2.5 us,
* which begins sample 1, as the controller releases it. Released in the middle of phase 2, it
* left a transient in U1 that took ten samples to die out.
* The caller drives sel_src with the selections of one conversion, each changing 0.3 ns after
* its falling edge, as the controller's does.
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 {vdd} 2.5003u {vdd} 2.5013u 0)
rrst rst_src RSTI 1k
rsel sel_src S 1k
rtest TESTQ 0 1k
rchop CHOPI 0 1k

* VBE UNITS IN NORMAL MODE
* In phase 1 the P-half unit sits on VBE1 and the N-half unit on VSSA. When S is high they
* change places in phase 2.
vvp1 vp1_src 0 {vdd}
rvp1 vp1_src VP1 1k
rvn1 VN1 0 1k
evp2 vp2_src 0 value={vdd - v(sel_src)}
rvp2 vp2_src VP2 1k
rvn2 sel_src VN2 1k

* ANALOG CORE WITHOUT THE CONTROLLER
xbias VDDA 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias
xfe VDDA 0 VBPF VBCF VBE1 VBE2 frontend
xclk CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CMPCLK VDDA 0 clockgen
xdrv S TESTQ CHOPI RSTI P1 P2 VP1 VN1 VP2 VN2 E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B CHOP CHOPB RST RSTB
+ VDDA 0 swdrive
xint1 VDDA 0 VBE1 VBE2 VCMI VCMO IB1 U1P U1N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B
+ CHOP CHOPB RST RSTB integ1
xint2 VDDA 0 VCMI VCMO IB2 U1P U1N U2P U2N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB RST RSTB integ2
xcmp CMPCLK U1P U1N U2P U2N Y VDDA 0 comparator
