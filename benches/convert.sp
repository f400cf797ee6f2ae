Temperature sensor, one conversion at N = 128, K = 38, trim code 16
* Run by python3 -m tsense.conversions convert, which adds the corner's header and cells.
.param kcode = 38
.param test = 0
* ngspice lowers the case of this line, so the controller image is linked into the run folder.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["tsense_ctrl.vvp"] delay=100p

* SUPPLIES
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

.save i(vvdda) v(vdda_src) v(xdut.y) v(xdut.s) v(xdut.chopi) v(xdut.vbe1) v(xdut.vbe2)
.include benches/conversion.spice

.control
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
