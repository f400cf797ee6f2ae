* Pins of the macro in the whole-circuit benches: CLK, RST_N, static codes and output loads.
* The deck drives VDDA, VDDD, START, K and TEST.

* CLOCK AND RESET
* Rising edges at 0.5 us + n us, and RST_N is low across the first one. A START edge at
* 2.2 us begins sample 1 at 4.5 us, and DONE rises 128 us later. Ngspice cannot restart the
* co-simulated controller after a reset, so a bench that compares conversions runs one deck
* for each, side by side (tsense/conversions.py).
vclk clk_src 0 pulse(0 {vddd} 500n 1n 1n 499n 1u)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 1.2u 0 1.201u {vddd})
rrst rst_src RST_N 1k

* STATIC PINS
* TRIM = 16 and NSEL = 0
rnsel NSEL 0 1k
rtr4 TRIM4 VDDA 1k
rtr3 TRIM3 0 1k
rtr2 TRIM2 0 1k
rtr1 TRIM1 0 1k
rtr0 TRIM0 0 1k

* MACRO
xdut VDDA 0 VDDD CLK RST_N START NSEL K8 K7 K6 K5 K4 K3 K2 K1 K0 TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE KERR tsense_core

* OUTPUT LOADS
cd17 D17 0 5f
cd16 D16 0 5f
cd15 D15 0 5f
cd14 D14 0 5f
cd13 D13 0 5f
cd12 D12 0 5f
cd11 D11 0 5f
cd10 D10 0 5f
cd9 D9 0 5f
cd8 D8 0 5f
cd7 D7 0 5f
cd6 D6 0 5f
cd5 D5 0 5f
cd4 D4 0 5f
cd3 D3 0 5f
cd2 D2 0 5f
cd1 D1 0 5f
cd0 D0 0 5f
cdone DONE 0 5f
ckerr KERR 0 5f

.save v(D17) v(D16) v(D15) v(D14) v(D13) v(D12) v(D11) v(D10) v(D9) v(D8) v(D7) v(D6)
+ v(D5) v(D4) v(D3) v(D2) v(D1) v(D0) v(DONE)
+ v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
