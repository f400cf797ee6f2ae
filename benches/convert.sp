Temperature sensor, one conversion at N = 128, K = 38, trim code 16
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27

* SUPPLIES
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

* START AND CODES
vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vddd})
rstart start_src START 1k
.include benches/k38.spice

.save i(vvdda) v(vdda_src) v(xdut.y) v(xdut.s) v(xdut.chopi) v(xdut.vbe1) v(xdut.vbe2)
.tran 5n 133.5u

.control
* The bias resistor's temperature coefficient is applied here, because ngspice drops it.
alterparam xhigh_temp = $temp
reset
run

* CODE
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran d$bit find v(D$bit) at=133u
end
meas tran done_level find v(DONE) at=133u

* FINAL RESIDUES
meas tran u1p_end find v(xdut.u1p) at=132.48u
meas tran u1n_end find v(xdut.u1n) at=132.48u
meas tran u2p_end find v(xdut.u2p) at=132.48u
meas tran u2n_end find v(xdut.u2n) at=132.48u
let u1_final_v = u1p_end - u1n_end
let u2_final_v = u2p_end - u2n_end
print u1_final_v u2_final_v

* STATIC FRONT END
* Nothing switches before the first rising CLK edge at 0.5 us.
meas tran vbe1_static avg v(xdut.vbe1) from=0.05u to=0.45u
meas tran vbe2_static avg v(xdut.vbe2) from=0.05u to=0.45u

* POWER DURING THE SAMPLES
meas tran ivdda avg i(vvdda) from=4.5u to=132.5u
meas tran vsupply avg v(vdda_src) from=4.5u to=132.5u
let power_uw = -ivdda * vsupply * 1e6
print power_uw

* WAVES FOR THE LOOP CHECKS
set wr_singlescale
set wr_vecnames
linearize v(xdut.y) v(xdut.s) v(xdut.chopi) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
wrdata convert_waves.txt v(xdut.y) v(xdut.s) v(xdut.chopi) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
.endc
.end
