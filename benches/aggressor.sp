Temperature sensor, digital aggressor: a quiet conversion, then one with 50 mVpp at 3.3 MHz on VDDA
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27

* SUPPLIES
* From 142 us a square wave of 50 mVpp, 1 ns edges and 303 ns period rides on VDDA, through 10 ohm.
vvdda vdda_src 0 {vdd}
vsquare agg_a vdda_src pulse(0 0.05 142u 1n 1n 150.5n 303n)
vcentre agg_b agg_a pwl(0 0 142u 0 142.001u -0.025)
rvdda agg_b VDDA 10
vvddd VDDD 0 {vddd}

* START AND CODES
vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vddd} 10u {vddd} 10.001u 0 152.2u 0 152.201u {vddd})
rstart start_src START 1k
.include benches/k38.spice

.save v(VDDA)
.tran 5n 283.5u

.control
alterparam xhigh_temp = $temp
reset
run

* CODES AND FINAL RESIDUES
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran quiet_d$bit find v(D$bit) at=133u
  meas tran noisy_d$bit find v(D$bit) at=283u
end
meas tran quiet_u1p find v(xdut.u1p) at=132.48u
meas tran quiet_u1n find v(xdut.u1n) at=132.48u
meas tran quiet_u2p find v(xdut.u2p) at=132.48u
meas tran quiet_u2n find v(xdut.u2n) at=132.48u
let quiet_u1 = quiet_u1p - quiet_u1n
let quiet_u2 = quiet_u2p - quiet_u2n
print quiet_u1 quiet_u2
meas tran noisy_u1p find v(xdut.u1p) at=282.48u
meas tran noisy_u1n find v(xdut.u1n) at=282.48u
meas tran noisy_u2p find v(xdut.u2p) at=282.48u
meas tran noisy_u2n find v(xdut.u2n) at=282.48u
let noisy_u1 = noisy_u1p - noisy_u1n
let noisy_u2 = noisy_u2p - noisy_u2n
print noisy_u1 noisy_u2
meas tran ripple_v pp v(VDDA) from=154.5u to=282.5u
.endc
.end
