PTAT bias and BJT front end at the corner temperature
.param xhigh_temp = 27
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.param code = 16
.param step = 0

* SUPPLY AND TRIM
VDD VDDA 0 {vdd}
VT4 T4S 0 {vdd*(floor((code + step)/16) - 2*floor((code + step)/32))}
VT3 T3S 0 {vdd*(floor((code + step)/8) - 2*floor((code + step)/16))}
VT2 T2S 0 {vdd*(floor((code + step)/4) - 2*floor((code + step)/8))}
VT1 T1S 0 {vdd*(floor((code + step)/2) - 2*floor((code + step)/4))}
VT0 T0S 0 {vdd*(code + step - 2*floor((code + step)/2))}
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
VIB1 VDDA IB1S 0
XLB1 IB1 IB1 IB1S IB1S sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
VIB2 VDDA IB2S 0
XLB2 IB2 IB2 IB2S IB2S sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
CLI VCMI 0 1p
CLO VCMO 0 1p

* UNIT CURRENT PROBE
* Open in the first runs. The last run closes it with each VBE node held 0.2 V
* below its operating point, where the PNPs take under 0.1 % of the unit current.
RPB1 VBE1 PB1 1e12
VPB1 PB1 0 0
RPB2 VBE2 PB2 1e12
VPB2 PB2 0 0

.control
save v(VBE1) v(VBE2) v(VBPF) v(VBCF) v(VCMI) v(VCMO) i(VIB1) i(VIB2) i(VPB1) i(VPB2)
set corner_temp = $temp
let tcorner = $corner_temp
* ALPHA and A of the front-end calibration, kept equal to it by a unit test
set alpha = 14
set a_cal = 684.86

* reading at the corner temperature
alterparam xhigh_temp = $temp
reset
op
let vbe1_v = v(VBE1)
let dvbe_mv = 1000*(v(VBE2) - v(VBE1))
let dvbe_ideal_mv = 1000*(1.380649e-23*(tcorner + 273.15)/1.602176634e-19)*ln(5)
let dvbe_err_pct = 100*(dvbe_mv/dvbe_ideal_mv - 1)
let vbpf_v = v(VBPF)
let vbcf_v = v(VBCF)
let vcmi_v = v(VCMI)
let vcmo_v = v(VCMO)
let ib1_ua = 1e6*i(VIB1)
let ib2_ua = 1e6*i(VIB2)
let vbe2_op = v(VBE2)
print vbe1_v dvbe_mv dvbe_ideal_mv dvbe_err_pct vbpf_v vbcf_v vcmi_v vcmo_v ib1_ua ib2_ua

* reading change for one code step at 30 C
* option temp also sets $temp, so the corner temperature is kept in corner_temp.
alterparam xhigh_temp = 30
reset
option temp = 30
op
let mu_base = $alpha*(v(VBE2) - v(VBE1))/(v(VBE1) + $alpha*(v(VBE2) - v(VBE1)))
alterparam step = 1
alterparam xhigh_temp = 30
reset
option temp = 30
op
let mu_next = $alpha*(v(VBE2) - v(VBE1))/(v(VBE1) + $alpha*(v(VBE2) - v(VBE1)))
let c_per_code = $a_cal*(mu_next - op2.mu_base)
print c_per_code

* trim range at 30 C, all 32 codes against code 16
set step_max = 0
set previous = 0
alterparam step = 0
foreach code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code_now
  alterparam xhigh_temp = 30
  reset
  option temp = 30
  op
  let shift = $a_cal*($alpha*(v(VBE2) - v(VBE1))/(v(VBE1) + $alpha*(v(VBE2) - v(VBE1))) - op2.mu_base)
  echo "code $code_now shift_c $&shift"
  if $code_now > 0
    let step_size = abs(shift - $previous)
    if step_size > $step_max
      set step_max = "$&step_size"
    end
  end
  set previous = "$&shift"
  set shift{$code_now} = "$&shift"
end
let trim_step_max_c = $step_max
let trim_up_c = $shift0
let trim_down_c = $shift31
let trim_code16_c = $shift16
print trim_step_max_c trim_up_c trim_down_c trim_code16_c

* unit current at the corner temperature
alterparam step = 0
alterparam code = 16
alterparam xhigh_temp = $corner_temp
reset
option temp = $corner_temp
let force1 = op1.vbe1_v - 0.2
let force2 = op1.vbe2_op - 0.2
alter VPB1 dc = $&force1
alter VPB2 dc = $&force2
alter RPB1 = 1
alter RPB2 = 1
op
let unit_ua = 1e6*i(VPB1)
let unit2_ua = 0.2e6*i(VPB2)
print unit_ua unit2_ua
.endc
.end
