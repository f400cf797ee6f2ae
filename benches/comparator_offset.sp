Comparator trip point by binary search over single strobes on the U1 pair, U2 pair balanced, inputs at VCMO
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

* BIAS
* Only VCMO is used here. IB1 and IB2 see the diode-connected PMOS of each OTA.
xbias vdda 0 trim4 trim3 trim2 trim1 trim0 vbpf vbcf ib1 ib2 vcmi vcmo bias
xfe vdda 0 vbpf vbcf vbe1 vbe2 frontend
xlb1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
xlb2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0

* INPUTS
* The U1 pair takes vdif about VCMO, the U2 pair sits at VCMO. Each input comes through 1 kOhm.
vdif dif 0 0
eu1p u1ps 0 value={v(vcmo) + 0.5*v(dif)}
eu1n u1ns 0 value={v(vcmo) - 0.5*v(dif)}
ru1p u1ps u1p 1k
ru1n u1ns u1n 1k
ru2p vcmo u2p 1k
ru2n vcmo u2n 1k

* STROBE
* One strobe a run: reset for 5 ns, then evaluate. 1 ns edges through 1 kOhm, like the clock
* generator's output. The decision is read 5 ns after the rising edge: the latch and its output
* have settled 3 ns after it, also 1 uV from the trip point, and a transient that stops there
* takes the same steps as a longer one, so the search finds the same trip point.
vclk clks 0 pulse(0 {vdd} 5n 1n 1n 40n 100n)
rclk clks cmpclk 1k

xdut cmpclk u1p u1n u2p u2n y vdda 0 comparator
cy y 0 5f

* STARTING POINT
* Without it each operating point takes about 2000 iterations of gmin stepping. These values
* (tt, 30 C, code 16, no mismatch) let Newton start next to the working state at every corner;
* PB is left out, as in benches/model/frontend.cir.
.nodeset v(ib1)=0.670 v(ib2)=0.677 v(vbcf)=0.581 v(vbe1)=0.693 v(vbe2)=0.736 v(vbpf)=0.328
+ v(vcmi)=0.503 v(vcmo)=0.903 v(xbias.d)=1.051 v(xbias.dc)=0.250 v(xbias.gc)=0.244 v(xbias.gi)=1.019
+ v(xbias.go)=0.287 v(xbias.ib1c)=0.228 v(xbias.ib2c)=0.228 v(xbias.n1)=0.580 v(xbias.n2c)=0.280 v(xbias.ncas)=0.895
+ v(xbias.nd)=0.613 v(xbias.ng)=0.545 v(xbias.nr)=0.075 v(xbias.si)=0.493 v(xbias.so)=0.909
+ v(xbias.su)=0.001 v(xbias.sum)=1.579 v(xbias.vr)=1.185

.control
save v(y) v(vdda)
alterparam xhigh_temp = $temp
reset

* POLARITY AT +/- 50 MV
* Each tran makes a new plot, so results are carried in variables.
alter @vdif[dc] = 50m
tran 0.05n 10.5n
meas tran y_pos find v(y) at=10n
let half = 0.5*v(vdda)[0]
set y_half = "$&half"
let pos = y_pos gt half
set pos_high = "$&pos"
set y_pos_v = "$&y_pos"
alter @vdif[dc] = -50m
tran 0.05n 10.5n
meas tran y_neg find v(y) at=10n
let swing = abs($y_pos_v - y_neg)/(2*$y_half)
set y_swing_v = "$&swing"

* BINARY SEARCH
* Each step halves the window of +/- 50 mV, so 12 steps leave 25 uV.
set low = -0.05
set high = 0.05
repeat 12
  let middle = 0.5*($low + $high)
  set mid = "$&middle"
  alter @vdif[dc] = $mid
  tran 0.05n 10.5n
  meas tran y_now find v(y) at=10n
  let now = y_now gt $y_half
  if now eq $pos_high
    set high = $mid
  else
    set low = $mid
  end
end
let cmp_trip_mv = 500*($low + $high)
let cmp_window_mv = 1000*($high - $low)
let y_swing = $y_swing_v
print cmp_trip_mv cmp_window_mv y_swing
.endc
.end
