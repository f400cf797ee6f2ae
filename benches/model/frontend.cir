* Bias and front end for the model's block runs; the caller sets code and the temperature.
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
* Each pin sees the diode-connected PMOS that the OTA puts on it.
XLB1 IB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XLB2 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
CLI VCMI 0 1p
CLO VCMO 0 1p

* STARTING POINT
* Without it each op takes 2000 to 4000 iterations of gmin and source stepping. These values
* (tt, 30 C, code 16) let Newton start next to the working state at every corner. The beta
* multiplier's PMOS gate PB is left out: it sits a |VGS| below VDDA, 0.24 V lower at ss_cold than at
* tt, and started there the ss_cold points fell back to gmin stepping.
.nodeset v(ib1)=0.543 v(ib2)=0.590 v(vbcf)=0.583 v(vbe1)=0.693 v(vbe2)=0.736 v(vbpf)=0.330
+ v(vcmi)=0.503 v(vcmo)=0.902 v(xbias.d)=1.053 v(xbias.dc)=0.249 v(xbias.gc)=0.244 v(xbias.gi)=1.019
+ v(xbias.go)=0.287 v(xbias.ib1c)=0.227 v(xbias.ib2c)=0.227 v(xbias.n1)=0.579 v(xbias.n2c)=0.279 v(xbias.ncas)=0.894
+ v(xbias.nd)=0.613 v(xbias.ng)=0.545 v(xbias.nr)=0.075 v(xbias.si)=0.493 v(xbias.so)=0.908
+ v(xbias.su)=0.001 v(xbias.sum)=1.579 v(xbias.vr)=1.186
