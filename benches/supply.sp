Temperature sensor, supply sensitivity: conversions at VDDA 1.62, 1.80 and 1.98 V
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27

* SUPPLIES
* VDDA steps 15 us before each START, and the bias settles in less than 10 us.
vvdda vdda_src 0 pwl(0 1.62 137u 1.62 138u 1.80 287u 1.80 288u 1.98)
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

* START AND CODES
vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vddd} 10u {vddd} 10.001u 0
+ 152.2u 0 152.201u {vddd} 160u {vddd} 160.001u 0 302.2u 0 302.201u {vddd})
rstart start_src START 1k
.include benches/k38.spice

.tran 5n 433.5u

.control
alterparam xhigh_temp = $temp
reset
run

* CODES AND FINAL RESIDUES
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran low_d$bit find v(D$bit) at=133u
  meas tran nominal_d$bit find v(D$bit) at=283u
  meas tran high_d$bit find v(D$bit) at=433u
end
meas tran low_u1p find v(xdut.u1p) at=132.48u
meas tran low_u1n find v(xdut.u1n) at=132.48u
meas tran low_u2p find v(xdut.u2p) at=132.48u
meas tran low_u2n find v(xdut.u2n) at=132.48u
let low_u1 = low_u1p - low_u1n
let low_u2 = low_u2p - low_u2n
print low_u1 low_u2
meas tran nominal_u1p find v(xdut.u1p) at=282.48u
meas tran nominal_u1n find v(xdut.u1n) at=282.48u
meas tran nominal_u2p find v(xdut.u2p) at=282.48u
meas tran nominal_u2n find v(xdut.u2n) at=282.48u
let nominal_u1 = nominal_u1p - nominal_u1n
let nominal_u2 = nominal_u2p - nominal_u2n
print nominal_u1 nominal_u2
meas tran high_u1p find v(xdut.u1p) at=432.48u
meas tran high_u1n find v(xdut.u1n) at=432.48u
meas tran high_u2p find v(xdut.u2p) at=432.48u
meas tran high_u2n find v(xdut.u2n) at=432.48u
let high_u1 = high_u1p - high_u1n
let high_u2 = high_u2p - high_u2n
print high_u1 high_u2
.endc
.end
