Temperature sensor, supply sensitivity: three conversions at VDDA 1.62, 1.80 and 1.98 V
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27
.param vdda_level = 1.8
.param kbit8=0 kbit7=0 kbit6=0 kbit5=1 kbit4=0 kbit3=0 kbit2=1 kbit1=1 kbit0=0 test_pin=0

* SUPPLIES
vvdda vdda_src 0 {vdda_level}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

.tran 5n 133.5u

.control
alterparam xhigh_temp = $temp

* LOW, NOMINAL AND HIGH SUPPLY
alterparam vdda_level = 1.62
reset
run
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran low_d$bit find v(D$bit) at=133u
end
meas tran low_u1 find v(xdut.u1p,xdut.u1n) at=132.48u
meas tran low_u2 find v(xdut.u2p,xdut.u2n) at=132.48u

alterparam vdda_level = 1.80
reset
run
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran nominal_d$bit find v(D$bit) at=133u
end
meas tran nominal_u1 find v(xdut.u1p,xdut.u1n) at=132.48u
meas tran nominal_u2 find v(xdut.u2p,xdut.u2n) at=132.48u

alterparam vdda_level = 1.98
reset
run
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran high_d$bit find v(D$bit) at=133u
end
meas tran high_u1 find v(xdut.u1p,xdut.u1n) at=132.48u
meas tran high_u2 find v(xdut.u2p,xdut.u2n) at=132.48u
.endc
.end
