Temperature sensor, digital aggressor: one conversion with and one without 50 mVpp at 3.3 MHz on VDDA
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27
.param swing = 0
.param kbit8=0 kbit7=0 kbit6=0 kbit5=1 kbit4=0 kbit3=0 kbit2=1 kbit1=1 kbit0=0 test_pin=0

* SUPPLIES
* Square wave of 1 ns edges at 3.3 MHz, through 10 ohm.
vvdda vdda_src 0 pulse({vdd-swing/2} {vdd+swing/2} 37n 1n 1n 150.5n 303n)
rvdda vdda_src VDDA 10
vvddd VDDD 0 {vddd}

.tran 5n 133.5u

.control
alterparam xhigh_temp = $temp

* QUIET SUPPLY
alterparam swing = 0
reset
run
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran quiet_d$bit find v(D$bit) at=133u
end
meas tran quiet_u1 find v(xdut.u1p,xdut.u1n) at=132.48u
meas tran quiet_u2 find v(xdut.u2p,xdut.u2n) at=132.48u

* AGGRESSOR
alterparam swing = 0.05
reset
run
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran noisy_d$bit find v(D$bit) at=133u
end
meas tran noisy_u1 find v(xdut.u1p,xdut.u1n) at=132.48u
meas tran noisy_u2 find v(xdut.u2p,xdut.u2n) at=132.48u
meas tran noisy_ripple pp v(VDDA) from=4.5u to=132.5u
.endc
.end
