* One whole-circuit conversion at N = 128, shared by benches/convert.sp, supply.sp, aggressor.sp
* and chop.sp. The including deck sets, before this file, .param kcode (K) and .param test
* (TEST), and drives VDDA (through vdda_src) and VDDD; it keeps its own .model ctrl_cosim line,
* whose $ROOT the bench's Python resolves. START rises at 2.2 us, sample 1 begins at 4.5 us, and
* DONE rises 128 us later with D. Each bench runs its conversions side by side, one deck each,
* because ngspice cannot restart the co-simulated controller after a reset.
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.param xhigh_temp = 27

* START
vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vddd})
rstart start_src START 1k

* K AND TEST
* Each pin is tied through 1k to VDDD or ground; bit i of kcode is floor(kcode/2^i) less twice
* floor(kcode/2^(i+1)).
vk8 kd8 0 {vddd*(floor(kcode/256) - 2*floor(kcode/512))}
rk8 K8 kd8 1k
vk7 kd7 0 {vddd*(floor(kcode/128) - 2*floor(kcode/256))}
rk7 K7 kd7 1k
vk6 kd6 0 {vddd*(floor(kcode/64) - 2*floor(kcode/128))}
rk6 K6 kd6 1k
vk5 kd5 0 {vddd*(floor(kcode/32) - 2*floor(kcode/64))}
rk5 K5 kd5 1k
vk4 kd4 0 {vddd*(floor(kcode/16) - 2*floor(kcode/32))}
rk4 K4 kd4 1k
vk3 kd3 0 {vddd*(floor(kcode/8) - 2*floor(kcode/16))}
rk3 K3 kd3 1k
vk2 kd2 0 {vddd*(floor(kcode/4) - 2*floor(kcode/8))}
rk2 K2 kd2 1k
vk1 kd1 0 {vddd*(floor(kcode/2) - 2*floor(kcode/4))}
rk1 K1 kd1 1k
vk0 kd0 0 {vddd*(floor(kcode/1) - 2*floor(kcode/2))}
rk0 K0 kd0 1k
vtest testd 0 {vddd*test}
rtest TEST testd 1k

.save v(KERR) i(vvdda)
.include benches/transient.spice

* CODE AND FINAL RESIDUES
* This block runs before the including deck's own .control block, which reads the same plot.
.control
* The bias resistor's temperature coefficient is applied here, because ngspice drops it.
alterparam xhigh_temp = $temp
reset
run
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran d$bit find v(D$bit) at=133u
end
meas tran done_level find v(DONE) at=133u
meas tran kerr_level find v(KERR) at=133u
meas tran u1p_end find v(xdut.u1p) at=132.48u
meas tran u1n_end find v(xdut.u1n) at=132.48u
meas tran u2p_end find v(xdut.u2p) at=132.48u
meas tran u2n_end find v(xdut.u2n) at=132.48u
let u1_final_v = u1p_end - u1n_end
let u2_final_v = u2p_end - u2n_end
print u1_final_v u2_final_v

* BIAS STARTED BEFORE THE FIRST SAMPLE
* Read from the transient before the first CLK edge and not from the operating point, which can
* land on a state that no supply ramp reaches.
meas tran ivdda_idle avg i(vvdda) from=0.05u to=0.45u
let idle_supply_ua = -1e6*ivdda_idle
print idle_supply_ua
.endc
