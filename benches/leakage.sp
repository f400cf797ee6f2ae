Leakage of the open array switches out of the VBE nodes
.include spice/integ1.spice
.param xhigh_temp = 27
.option reltol=1e-6 abstol=1e-15

* SUPPLY AND TRIM 16
vdd VDDA 0 {vdd}
rt4 TRIM4 VDDA 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

* BIAS, FRONT END AND FIRST INTEGRATOR
xbias VDDA 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias
xfe VDDA 0 VBPF VBCF VBE1 VBE2 frontend
vleak1 VBE1 ARR1 0
vleak2 VBE2 ARR2 0
xint1 VDDA 0 ARR1 ARR2 VCMI VCMO IB1 U1P U1N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B
+ CHOP CHOPB RST RSTB integ1

* SECOND STAGE BIAS PIN
xlb2 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* STATIC CONTROLS
* Phase 1 of a normal-mode sample: the P-half delta-VBE bank and VBE unit on VBE1, the N-half
* bank on VBE2 and its unit on VSSA. The .control section then moves to phase 2 with S = 0, where
* the banks change places and the units stay.
.param ph1 = 1
.param ph2 = 0
vp1 np1 0 {vdd*ph1}
vp1b np1b 0 {vdd*(1 - ph1)}
vp2 np2 0 {vdd*ph2}
vp2b np2b 0 {vdd*(1 - ph2)}
rp1 np1 P1 1k
rp1e np1 P1E 1k
rp1b np1b P1B 1k
rp1eb np1b P1EB 1k
rp2 np2 P2 1k
rp2e np2 P2E 1k
rp2b np2b P2B 1k
rp2eb np2b P2EB 1k
re3 np1 E3 1k
re3b np1b E3B 1k
re4 np2 E4 1k
re4b np2b E4B 1k
re5 E5 0 1k
re6 E6 VDDA 1k
re6b E6B 0 1k
re7 E7 VDDA 1k
re8 E8 0 1k
re8b E8B VDDA 1k
rchop CHOP 0 1k
rchopb CHOPB VDDA 1k
rrst RST 0 1k
rrstb RSTB VDDA 1k

.control
alterparam xhigh_temp = $temp
reset
op
let leak_first = 1e9*abs(i(vleak1))
set leak_first_na = "$&leak_first"
alterparam ph1 = 0
alterparam ph2 = 1
alterparam xhigh_temp = $temp
reset
op
let leak_vbe1_na = $leak_first_na
let leak_vbe2_na = 1e9*abs(i(vleak2))
let leakage_na = leak_vbe1_na + leak_vbe2_na
print leak_vbe1_na leak_vbe2_na leakage_na
.endc
.end
