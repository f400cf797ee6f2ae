PTAT bias start-up with the front end as its load
.param xhigh_temp = 27
.param code = 16
.param tramp = 1u
.param held = 0

* SUPPLY AND TRIM
VDD VDDS 0 PWL(0 {held*vdd} {tramp} {vdd})
RDD VDDS VDDA 1
RT4 VDDA TRIM4 1k
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

* DEVICES UNDER TEST
XBIAS VDDA 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias
XFE VDDA 0 VBPF VBCF VBE1 VBE2 frontend

* LOADS
VIB1 VDDA IB1S 0
XLB1 IB1 IB1 IB1S IB1S sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
VIB2 VDDA IB2S 0
XLB2 IB2 IB2 IB2S IB2S sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
CLI VCMI 0 1p
CLO VCMO 0 1p

* ZERO-CURRENT STATE
* With held = 1 the operating point starts from the mirror gate at the supply and
* the diode node at ground, and the transient must leave that state.
.ic v(xbias.pb)={held*vdd} v(xbias.n1)=0

.control
save v(VBE1) v(VDDA) i(VDD) i(VIB1) i(VIB2)
let tcorner = $temp
* VBE1 band equal to 1 % of the unit current
let band = (1.380649e-23*(tcorner + 273.15)/1.602176634e-19)*ln(1.01)

* fast ramp
alterparam xhigh_temp = $temp
reset
tran 10n 61u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
meas tran t_settle_fast when outside=0 cross=last
let fast_us = 1e6*t_settle_fast - 1
set fast = $&fast_us

* slow ramp
alterparam tramp = 1m
alterparam xhigh_temp = $temp
reset
tran 0.2u 1.06m
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
meas tran t_settle_slow when outside=0 cross=last
let slow_us = 1e6*t_settle_slow - 1000
let last = length(v(VDDA)) - 1
let supply_ua = -1e6*i(VDD)[last]
let ib1_ua = 1e6*i(VIB1)[last]
let ib2_ua = 1e6*i(VIB2)[last]
let power_uw = v(VDDA)[last]*supply_ua
set slow = $&slow_us
set supply = $&supply_ua
set ib1 = $&ib1_ua
set ib2 = $&ib2_ua
set power = $&power_uw

* zero-current state held at full supply
alterparam tramp = 1n
alterparam held = 1
alterparam xhigh_temp = $temp
reset
tran 10n 60u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
meas tran t_settle_dead when outside=0 cross=last
let dead_us = 1e6*t_settle_dead
let dead_vbe1_v = vfinal

let fast_us = $fast
let slow_us = $slow
let supply_ua = $supply
let ib1_ua = $ib1
let ib2_ua = $ib2
let power_uw = $power
* a ramp that ends after the bias has settled counts as zero
if fast_us < 0
  let fast_us = 0
end
if slow_us < 0
  let slow_us = 0
end
let start_us = fast_us
if slow_us > fast_us
  let start_us = slow_us
end
print fast_us slow_us dead_us dead_vbe1_v start_us supply_ua ib1_ua ib2_ua power_uw
.endc
.end
