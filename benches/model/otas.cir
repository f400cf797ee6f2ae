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

* TOLERANCES
* The offsets are differences of two outputs near 0.9 V. At the default reltol of 1e-3 Newton may
* stop 10 uV from the answer when it starts close to it, as it does from otas_start.cir.
.option itl1=1000 reltol=1e-6 vntol=1e-9 abstol=1e-15

* STARTING POINT
* otas_start.cir, which the decks include after this file, starts Newton next to the working state
* at each corner and temperature (python3 -m tsense.startpoint). Without it each op takes 2000 to
* 4000 iterations of gmin and source stepping.
