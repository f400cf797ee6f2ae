Comparator trip point from a slow differential ramp on the U1 pair, U2 pair balanced, inputs at VCMO
.param xhigh_temp = 27
.param code = 16
.param span = 40m
.param period = 40n
.param strobes = 400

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

* BIAS
* Only VCMO is used here. IB1 and IB2 see the diode-connected PMOS of each OTA.
xbias vdda 0 trim4 trim3 trim2 trim1 trim0 vbpf vbcf ib1 ib2 vcmi vcmo bias
xfe vdda 0 vbpf vbcf vbe1 vbe2 frontend
xlb1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
xlb2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0

* INPUTS
* U1 ramps from -span to +span about VCMO over all strobes, so one strobe moves it by
* 2*span/strobes (0.2 mV). U2 is held at VCMO on both sides. Each input comes through 1 kOhm.
vramp ramp 0 pwl(0 {-span} {period} {-span} {period*(strobes + 1)} {span})
eu1p u1ps 0 value={v(vcmo) + 0.5*v(ramp)}
eu1n u1ns 0 value={v(vcmo) - 0.5*v(ramp)}
ru1p u1ps u1p 1k
ru1n u1ns u1n 1k
ru2p vcmo u2p 1k
ru2n vcmo u2n 1k

* STROBE
* High evaluates. 1 ns edges through 1 kOhm, like the clock generator's output.
vclk clks 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clks cmpclk 1k

xdut cmpclk u1p u1n u2p u2n y vdda 0 comparator
cy y 0 5f

.control
save v(y) v(ramp) v(vdda)
alterparam xhigh_temp = $temp
reset
tran 0.2n 16.1u

* TRIP POINT
* Y holds its first decision until the ramp crosses the trip point, then changes once.
* The decision is taken up to one strobe before Y moves, so half a step is taken off.
let y_half = 0.5*v(vdda)[0]
meas tran y_start find v(y) at=100n
meas tran y_end find v(y) at=16u
meas tran t_trip when v(y)=y_half cross=1 from=100n
meas tran ramp_trip find v(ramp) at=t_trip
let cmp_step_mv = 0.2
let cmp_trip_mv = 1000*ramp_trip - 0.5*cmp_step_mv
let y_swing = abs(y_end - y_start)/v(vdda)[0]
print cmp_trip_mv y_swing
.endc
.end
