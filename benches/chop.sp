Temperature sensor, test mode with a known OTA1 offset: one conversion at K = .param kcode
* Run by python3 -m tsense.conversions chop, which runs K = 20 and K = 60 side by side, and adds
* the corner's header and cells.
.param kcode = 20
.param test = 1
.param inject = 300n
* ngspice lowers the case of this line, so the controller image is linked into the run folder.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["tsense_ctrl.vvp"] delay=100p

* SUPPLIES
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

* KNOWN OFFSET
* A current into one folding node of OTA1 acts as an input offset behind the input chopper,
* so CHOP flips it like the OTA's own offset. The offset is read back from the virtual grounds.
iinj 0 xdut.xint1.xota.fn {inject}

.save v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi) v(xdut.vbe1)
.include benches/conversion.spice

.control
meas tran vbe_v avg v(xdut.vbe1) from=4.5u to=132.5u

* VIRTUAL GROUNDS FOR THE OFFSET
set wr_singlescale
set wr_vecnames
linearize v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi)
wrdata chop_waves.txt v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi)
.endc
.end
