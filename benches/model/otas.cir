* OTA1 and OTA2 from the bias cell for the model's offsets and gains.
.param xhigh_temp = 27
.param code = 16

* SUPPLY AND TRIM
vdd vdda 0 {vdd}
vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* BIAS AND FRONT END
xbias vdda 0 trim4 trim3 trim2 trim1 trim0 vbpf vbcf ib1 ib2 vcmi vcmo bias
xfe vdda 0 vbpf vbcf vbe1 vbe2 frontend

vvx vx 0 dc 0 ac 1

* STATIC PHASES
* Phase 2 is held, chopper off. Phases come through 1 kOhm like the drivers' outputs.
vhi hi0 0 {vdd}
rp2 hi0 p2 1k
rp1b hi0 p1b 1k
rchb hi0 chopb 1k
rp1 0 p1 1k
rp2b 0 p2b 1k
rch 0 chop 1k

* OTAS IN FEEDBACK
* The differential output is fed back inverted around VCMI with v(vx) in series, so it settles at
* the input offset. A small signal on vx comes back as A/(1 + A), which gives the DC gain. CMC is held at the steady state of the SC CMFB, BN + VOCM - VCMO, through 10 Mohm,
* as the switched capacitors carry no DC.
x1 vdda 0 ib1 inp1 inn1 outp1 outn1 vcmo chop chopb p1 p1b p2 p2b ota1
ei1p inp1 0 value={v(vcmi) - 0.5*(v(outp1) - v(outn1)) + 0.5*v(vx)}
ei1n inn1 0 value={v(vcmi) + 0.5*(v(outp1) - v(outn1)) - 0.5*v(vx)}
ec1 cm1 0 value={v(x1.bn) + 0.5*(v(outp1) + v(outn1)) - v(vcmo)}
rc1 cm1 x1.cmc 1e7

x2 vdda 0 ib2 inp2 inn2 outp2 outn2 vcmo p1 p1b p2 p2b ota2
ei2p inp2 0 value={v(vcmi) - 0.5*(v(outp2) - v(outn2)) + 0.5*v(vx)}
ei2n inn2 0 value={v(vcmi) + 0.5*(v(outp2) - v(outn2)) - 0.5*v(vx)}
ec2 cm2 0 value={v(x2.bn) + 0.5*(v(outp2) + v(outn2)) - v(vcmo)}
rc2 cm2 x2.cmc 1e7

.option itl1=1000

* STARTING POINT
* Without it each op takes 2000 to 4000 iterations of gmin and source stepping. These values
* (tt, 30 C, code 16) let Newton start next to the working state at every corner.
.nodeset v(ib1)=0.543 v(ib2)=0.590 v(vbcf)=0.583 v(vbe1)=0.693 v(vbe2)=0.736 v(vbpf)=0.330
+ v(vcmi)=0.503 v(vcmo)=0.902 v(xbias.d)=1.053 v(xbias.dc)=0.249 v(xbias.gc)=0.244 v(xbias.gi)=1.019
+ v(xbias.go)=0.287 v(xbias.ib1c)=0.227 v(xbias.ib2c)=0.227 v(xbias.n1)=0.579 v(xbias.n2c)=0.279 v(xbias.ncas)=0.894
+ v(xbias.nd)=0.613 v(xbias.ng)=0.545 v(xbias.nr)=0.075 v(xbias.pb)=0.620 v(xbias.si)=0.493 v(xbias.so)=0.908
+ v(xbias.su)=0.001 v(xbias.sum)=1.579 v(xbias.vr)=1.186 v(cm1)=0.658 v(cm2)=0.598 v(inn1)=0.503
+ v(inn2)=0.503 v(inp1)=0.503 v(inp2)=0.503 v(outn1)=0.911 v(outn2)=0.880 v(outp1)=0.911
+ v(outp2)=0.880 v(x1.acn)=0.658 v(x1.acp)=0.658 v(x1.aon)=0.911 v(x1.aop)=0.911 v(x1.bcn)=0.650
+ v(x1.bcp)=0.650 v(x1.bn)=0.650 v(x1.bnc)=0.888 v(x1.bon)=0.903 v(x1.bop)=0.903 v(x1.bpc)=0.340
+ v(x1.cmc)=0.658 v(x1.fn)=0.228 v(x1.fp)=0.228 v(x1.gn)=0.503 v(x1.gp)=0.503 v(x1.sn)=1.548
+ v(x1.sp)=1.548 v(x1.tail)=0.926 v(x1.xn)=0.911 v(x1.xp)=0.911 v(x2.acn)=0.598 v(x2.acp)=0.598
+ v(x2.aon)=0.880 v(x2.aop)=0.880 v(x2.bcn)=0.621 v(x2.bcp)=0.621 v(x2.bn)=0.621 v(x2.bnc)=0.981
+ v(x2.bon)=0.903 v(x2.bop)=0.903 v(x2.bpc)=0.380 v(x2.cmc)=0.598 v(x2.fn)=0.288 v(x2.fp)=0.288
+ v(x2.sn)=1.495 v(x2.sp)=1.495 v(x2.tail)=1.048
