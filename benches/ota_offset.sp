OTA1 and OTA2 input offsets from the bias cell at the corner and at -40, 30 and 125 C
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

* STATIC PHASES
* Phase 2 is held, chopper off. Phases come through 1 kOhm like the drivers' outputs.
vhi hi0 0 {vdd}
rp2 hi0 p2 1k
rp1b hi0 p1b 1k
rchb hi0 chopb 1k
rp1 0 p1 1k
rp2b 0 p2b 1k
rch 0 chop 1k

* OTAS IN UNITY FEEDBACK
* The differential output is fed back inverted around the common mode VCMI, so it settles
* at the offset in series with INP. CMC is held at the steady state of the SC CMFB,
* BN + VOCM - VCMO, through 10 Mohm, as the switched capacitors carry no DC.
x1 vdda 0 ib1 inp1 inn1 outp1 outn1 vcmo chop chopb p1 p1b p2 p2b ota1
ei1p inp1 0 value={v(vcmi) - 0.5*(v(outp1) - v(outn1))}
ei1n inn1 0 value={v(vcmi) + 0.5*(v(outp1) - v(outn1))}
ec1 cm1 0 value={v(x1.bn) + 0.5*(v(outp1) + v(outn1)) - v(vcmo)}
rc1 cm1 x1.cmc 1e7

x2 vdda 0 ib2 inp2 inn2 outp2 outn2 vcmo p1 p1b p2 p2b ota2
ei2p inp2 0 value={v(vcmi) - 0.5*(v(outp2) - v(outn2))}
ei2n inn2 0 value={v(vcmi) + 0.5*(v(outp2) - v(outn2))}
ec2 cm2 0 value={v(x2.bn) + 0.5*(v(outp2) + v(outn2)) - v(vcmo)}
rc2 cm2 x2.cmc 1e7

* TOLERANCES
* The offsets are differences of two outputs near 0.9 V. At the default reltol of 1e-3 Newton may
* stop 10 uV from the answer when it starts close to it, as it does from the starting point below.
.option itl1=1000 reltol=1e-6 vntol=1e-9 abstol=1e-15

* STARTING POINT
* Fitted to the corners and temperatures (python3 -m tsense.startpoint); without it each op
* takes about 2000 iterations of gmin stepping.
.include model/otas_start.cir

.control
save v(outp1) v(outn1) v(outp2) v(outn2) v(vcmo) v(vcmi) i(vdd)
set corner_temp = $temp

* CORNER TEMPERATURE
alterparam xhigh_temp = $corner_temp
reset
op
let vos1_mv = 1000*(v(outp1) - v(outn1))
let vos2_mv = 1000*(v(outp2) - v(outn2))
let vocm1_v = 0.5*(v(outp1) + v(outn1)) - v(vcmo)
let vocm2_v = 0.5*(v(outp2) + v(outn2)) - v(vcmo)
print vos1_mv vos2_mv vocm1_v vocm2_v

* DRIFT FOR THE MODEL
* option temp also sets $temp, so the corner temperature is kept in corner_temp.
alterparam xhigh_temp = -40
reset
option temp = -40
op
let vos1 = 1000*(v(outp1) - v(outn1))
let vos2 = 1000*(v(outp2) - v(outn2))
set vos1_m40 = "$&vos1"
set vos2_m40 = "$&vos2"

alterparam xhigh_temp = 30
reset
option temp = 30
op
let vos1 = 1000*(v(outp1) - v(outn1))
let vos2 = 1000*(v(outp2) - v(outn2))
set vos1_30 = "$&vos1"
set vos2_30 = "$&vos2"

alterparam xhigh_temp = 125
reset
option temp = 125
op
let vos1 = 1000*(v(outp1) - v(outn1))
let vos2 = 1000*(v(outp2) - v(outn2))
set vos1_125 = "$&vos1"
set vos2_125 = "$&vos2"

let vos1_m40_mv = $vos1_m40
let vos1_30_mv = $vos1_30
let vos1_125_mv = $vos1_125
let vos2_m40_mv = $vos2_m40
let vos2_30_mv = $vos2_30
let vos2_125_mv = $vos2_125
let vos1_drift_uv_per_c = 1000*(vos1_125_mv - vos1_m40_mv)/165
let vos2_drift_uv_per_c = 1000*(vos2_125_mv - vos2_m40_mv)/165
print vos1_m40_mv vos1_30_mv vos1_125_mv vos2_m40_mv vos2_30_mv vos2_125_mv
print vos1_drift_uv_per_c vos2_drift_uv_per_c
.endc
.end
