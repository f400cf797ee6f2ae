Temperature sensor, test mode with a known OTA1 offset: conversions at K = 20 and K = 60
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27
.param inject = 300n

* SUPPLIES
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

* START AND CODES
* K = 20 for the first conversion, 60 for the second (K5 and K3 rise at 140 us). TEST = 1.
vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vddd} 10u {vddd} 10.001u 0 152.2u 0 152.201u {vddd})
rstart start_src START 1k
vhi hi 0 {vddd}
vlate late 0 pwl(0 0 140u 0 140.001u {vddd})
rk8 K8 0 1k
rk7 K7 0 1k
rk6 K6 0 1k
rk5 K5 late 1k
rk4 K4 hi 1k
rk3 K3 late 1k
rk2 K2 hi 1k
rk1 K1 0 1k
rk0 K0 0 1k
rtest TEST hi 1k

* KNOWN OFFSET
* A current into one folding node of OTA1 acts as an input offset behind the input chopper,
* so CHOP flips it like the OTA's own offset. The offset is read back from the virtual grounds.
iinj 0 xdut.xint1.xota.fn {inject}

.save v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi) v(xdut.vbe1)
.tran 5n 283.5u

.control
alterparam xhigh_temp = $temp
reset
run

* CODES
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran k20_d$bit find v(D$bit) at=133u
  meas tran k60_d$bit find v(D$bit) at=283u
end
meas tran vbe_v avg v(xdut.vbe1) from=4.5u to=132.5u

* VIRTUAL GROUNDS FOR THE OFFSET
set wr_singlescale
set wr_vecnames
linearize v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi)
wrdata chop_waves.txt v(xdut.xint1.inp) v(xdut.xint1.inn) v(xdut.chopi)
.endc
.end
