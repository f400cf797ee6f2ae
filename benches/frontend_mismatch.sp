Front end and bias over mismatch, operating points only
.param xhigh_temp = 27
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.param code = 16

* SUPPLY AND TRIM
VDD VDDA 0 {vdd}
VT4 T4S 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VT3 T3S 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT2 T2S 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT1 T1S 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT0 T0S 0 {vdd*(code - 2*floor(code/2))}
RT4 T4S TRIM4 1k
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k

* DEVICES UNDER TEST
XBIAS VDDA 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias
XFE VDDA 0 VBPF VBCF VBE1 VBE2 frontend

* OTA BIAS PINS
VIB1 VDDA IB1S 0
XLB1 IB1 IB1 IB1S IB1S sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
VIB2 VDDA IB2S 0
XLB2 IB2 IB2 IB2S IB2S sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
CLI VCMI 0 1p
CLO VCMO 0 1p

* STARTING POINT
* The values of benches/model/frontend.cir; without them each op takes about 2000 iterations of
* gmin stepping.
.nodeset v(ib1)=0.543 v(ib2)=0.590 v(vbcf)=0.583 v(vbe1)=0.693 v(vbe2)=0.736 v(vbpf)=0.330
+ v(vcmi)=0.503 v(vcmo)=0.902 v(xbias.d)=1.053 v(xbias.dc)=0.249 v(xbias.gc)=0.244 v(xbias.gi)=1.019
+ v(xbias.go)=0.287 v(xbias.ib1c)=0.227 v(xbias.ib2c)=0.227 v(xbias.n1)=0.579 v(xbias.n2c)=0.279 v(xbias.ncas)=0.894
+ v(xbias.nd)=0.613 v(xbias.ng)=0.545 v(xbias.nr)=0.075 v(xbias.si)=0.493 v(xbias.so)=0.908
+ v(xbias.su)=0.001 v(xbias.sum)=1.579 v(xbias.vr)=1.186

.control
save v(VBE1) v(VBE2)
* ALPHA, A and B of the front-end calibration, kept equal to it by a unit test
set alpha = 14
set a_cal = 684.86
set b_cal = -288.29

* THIS SAMPLE AT -40, 30 AND 125 C
alterparam xhigh_temp = -40
reset
option temp = -40
op
let vbe1_m40_v = v(VBE1)
let dvbe_m40_mv = 1000*(v(VBE2) - v(VBE1))

alterparam xhigh_temp = 30
reset
option temp = 30
op
let vbe1_30_v = v(VBE1)
let dvbe_30_mv = 1000*(v(VBE2) - v(VBE1))
let reading_30_c = $a_cal*$alpha*(v(VBE2) - v(VBE1))/(v(VBE1) + $alpha*(v(VBE2) - v(VBE1))) + $b_cal
let reading_error_c = reading_30_c - 30

alterparam xhigh_temp = 125
reset
option temp = 125
op
let vbe1_125_v = v(VBE1)
let dvbe_125_mv = 1000*(v(VBE2) - v(VBE1))

* SAME CORNER WITHOUT MISMATCH
* Run last, because the sample's own draws must not be disturbed before its figures are taken.
alterparam MC_MM_SWITCH = 0
alterparam xhigh_temp = 30
reset
option temp = 30
op
let reading_nominal_c = $a_cal*$alpha*(v(VBE2) - v(VBE1))/(v(VBE1) + $alpha*(v(VBE2) - v(VBE1))) + $b_cal
let reading_dev_c = op2.reading_30_c - reading_nominal_c

* FIGURES FOR THE MODEL
let vbe1_m40_v = op1.vbe1_m40_v
let dvbe_m40_mv = op1.dvbe_m40_mv
let vbe1_30_v = op2.vbe1_30_v
let dvbe_30_mv = op2.dvbe_30_mv
let vbe1_125_v = op3.vbe1_125_v
let dvbe_125_mv = op3.dvbe_125_mv
let reading_30_c = op2.reading_30_c
let reading_error_c = op2.reading_error_c
print vbe1_m40_v dvbe_m40_mv vbe1_30_v dvbe_30_mv vbe1_125_v dvbe_125_mv
print reading_30_c reading_error_c reading_nominal_c reading_dev_c
.endc
.end
