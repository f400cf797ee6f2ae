PTAT bias start-up with the front end as its load
.param xhigh_temp = 27
.param code = 16
.param tramp = 1u
.param vstart = 0
.param pb_ic = 0
.param n1_ic = 0

* SUPPLY AND TRIM
VDD VDDS 0 PWL(0 {vstart*vdd} {tramp} {vdd})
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

* INITIAL STATE
* The first point of each transient holds the mirror gate and the diode node at these values.
* A ramp starts both at ground with the supply, the zero-current state puts the gate at the
* supply, and the start from the solver's own point takes both from a plain op.
.ic v(xbias.pb)={pb_ic} v(xbias.n1)={n1_ic}

.control
save v(VBE1) v(VDDA) i(VDD) i(VIB1) i(VIB2)
let tcorner = $temp
* VBE1 band equal to 1 % of the unit current
let band = (1.380649e-23*(tcorner + 273.15)/1.602176634e-19)*ln(1.01)
let vdd_v = 0

* 1 US RAMP, THE STARTED REFERENCE
alterparam xhigh_temp = $temp
reset
tran 100n 61.5u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
let fast_us = 0
if vecmax(outside) > 0
  meas tran t_settle_fast when outside=0 cross=last
  let fast_us = 1e6*t_settle_fast - 1
end
let supply_now = -1e6*i(VDD)
meas tran ref_ua avg supply_now from=51u to=61u
meas tran ref_v avg v(VBE1) from=51u to=61u
let vdd_v = v(VDDA)[length(v(VDDA)) - 1]
set fast = $&fast_us
set ref_supply = $&ref_ua
set ref_vbe1 = $&ref_v
set vdd_final = $&vdd_v

* A CELL THAT DID NOT START
* Below the 20 uA of the start-up rows no started state exists to compare the other starts
* with, so only the reference figures are printed, and the rows that need the rest find them
* missing and fail.
if ref_ua < 20
  let ref_supply_ua = ref_ua
  let ref_vbe1_v = ref_v
  echo "startup: the 1 us ramp did not start the bias cell; the other starts are not run"
  print fast_us ref_supply_ua ref_vbe1_v
  quit
end

* 1 MS RAMP
* The bias follows a slow ramp, so the step is limited only where the start-up moves it.
alterparam tramp = 1m
alterparam xhigh_temp = $temp
reset
tran 1u 1.0605m 0 2u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
let slow_us = 0
if vecmax(outside) > 0
  meas tran t_settle_slow when outside=0 cross=last
  let slow_us = 1e6*t_settle_slow - 1000
end
let supply_now = -1e6*i(VDD)
let ib1_now = 1e6*i(VIB1)
let ib2_now = 1e6*i(VIB2)
meas tran supply_ua avg supply_now from=1.05m to=1.06m
meas tran ib1_ua avg ib1_now from=1.05m to=1.06m
meas tran ib2_ua avg ib2_now from=1.05m to=1.06m
meas tran slow_v avg v(VBE1) from=1.05m to=1.06m
let power_uw = v(VDDA)[length(v(VDDA)) - 1]*supply_ua
let slow_dev_i = abs(supply_ua/$ref_supply - 1)
let slow_dev_v = abs(slow_v/$ref_vbe1 - 1)
set slow = $&slow_us
set supply = $&supply_ua
set ib1 = $&ib1_ua
set ib2 = $&ib2_ua
set power = $&power_uw
set slow_i = $&slow_dev_i
set slow_v = $&slow_dev_v

* 10 MS RAMP
alterparam tramp = 10m
alterparam xhigh_temp = $temp
reset
tran 10u 10.0605m 0 20u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
let slower_us = 0
if vecmax(outside) > 0
  meas tran t_settle_slower when outside=0 cross=last
  let slower_us = 1e6*t_settle_slower - 10000
end
let supply_now = -1e6*i(VDD)
meas tran slower_ua avg supply_now from=10m to=10.06m
meas tran slower_v avg v(VBE1) from=10m to=10.06m
let slower_dev_i = abs(slower_ua/$ref_supply - 1)
let slower_dev_v = abs(slower_v/$ref_vbe1 - 1)
set slower = $&slower_us
set slower_i = $&slower_dev_i
set slower_v = $&slower_dev_v

* ZERO-CURRENT STATE HELD AT FULL SUPPLY
alterparam tramp = 1n
alterparam vstart = 1
alterparam pb_ic = $vdd_final
alterparam xhigh_temp = $temp
reset
tran 100n 60.5u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
let dead_us = 0
if vecmax(outside) > 0
  meas tran t_settle_dead when outside=0 cross=last
  let dead_us = 1e6*t_settle_dead
end
let supply_now = -1e6*i(VDD)
meas tran dead_ua avg supply_now from=50u to=60u
meas tran dead_v avg v(VBE1) from=50u to=60u
let dead_dev_i = abs(dead_ua/$ref_supply - 1)
let dead_dev_v = abs(dead_v/$ref_vbe1 - 1)
set dead = $&dead_us
set dead_i = $&dead_dev_i
set dead_v = $&dead_dev_v

* THE SOLVER'S OWN OPERATING POINT AT FULL SUPPLY
* op ignores .ic, so this is the point that the solver finds on its own.
op
let pb_op = v(xbias.pb)
let n1_op = v(xbias.n1)
let op_ua = -1e6*i(VDD)
set pb_found = $&pb_op
set n1_found = $&n1_op
set op_supply = $&op_ua
alterparam pb_ic = $pb_found
alterparam n1_ic = $n1_found
alterparam xhigh_temp = $temp
reset
tran 100n 60.5u
let vfinal = v(VBE1)[length(v(VBE1)) - 1]
let outside = abs(v(VBE1) - vfinal) - band
let op_us = 0
if vecmax(outside) > 0
  meas tran t_settle_op when outside=0 cross=last
  let op_us = 1e6*t_settle_op
end
let supply_now = -1e6*i(VDD)
meas tran op_end_ua avg supply_now from=50u to=60u
meas tran op_v avg v(VBE1) from=50u to=60u
let op_dev_i = abs(op_end_ua/$ref_supply - 1)
let op_dev_v = abs(op_v/$ref_vbe1 - 1)

* FIGURES
let fast_us = $fast
let slow_us = $slow
let slower_us = $slower
let dead_us = $dead
let ref_supply_ua = $ref_supply
let ref_vbe1_v = $ref_vbe1
let op_supply_ua = $op_supply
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
if slower_us < 0
  let slower_us = 0
end
let times = unitvec(5)
let times[0] = fast_us
let times[1] = slow_us
let times[2] = slower_us
let times[3] = dead_us
let times[4] = op_us
let start_us = vecmax(times)
let current_devs = unitvec(4)
let current_devs[0] = $slow_i
let current_devs[1] = $slower_i
let current_devs[2] = $dead_i
let current_devs[3] = op_dev_i
let current_dev_pct = 100*vecmax(current_devs)
let vbe1_devs = unitvec(4)
let vbe1_devs[0] = $slow_v
let vbe1_devs[1] = $slower_v
let vbe1_devs[2] = $dead_v
let vbe1_devs[3] = op_dev_v
let vbe1_dev_pct = 100*vecmax(vbe1_devs)
let state_dev_pct = vbe1_dev_pct
if current_dev_pct > vbe1_dev_pct
  let state_dev_pct = current_dev_pct
end
print fast_us slow_us slower_us dead_us op_us start_us ref_supply_ua ref_vbe1_v op_supply_ua current_dev_pct vbe1_dev_pct state_dev_pct supply_ua ib1_ua ib2_ua power_uw
.endc
.end
