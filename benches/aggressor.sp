Temperature sensor, digital aggressor: one conversion, quiet or with 50 mVpp at 3.3 MHz on VDDA
* Run by python3 -m tsense.conversions aggressor, which runs a quiet deck (aggressor = 0) and a
* noisy one (aggressor = 1) side by side, and adds the corner's header and cells.
.param aggressor = 0
.param kcode = 38
.param test = 0
* ngspice lowers the case of this line, so the controller image is linked into the run folder.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["tsense_ctrl.vvp"] delay=100p

* SUPPLIES
* VDDA comes through 10 ohm in both runs. With the aggressor on, a square wave of 50 mVpp, 1 ns
* edges and 303 ns period rides on it from 0.181 us, before START, centred on vdd. It starts
* 2.019 us before START, 6 periods and 0.201 us, the phase that the bench's noisy conversion
* had against START and CLK when it ran second in one transient. Off, the wave starts after the
* run ends.
.param ripple_vpp = {0.05*aggressor}
.param ripple_start = {181n + 1*(1 - aggressor)}
vvdda vdda_src 0 {vdd}
vsquare agg_a vdda_src pulse(0 {ripple_vpp} {ripple_start} 1n 1n 150.5n 303n)
vcentre agg_b agg_a pwl(0 0 {ripple_start} 0 {ripple_start + 1n} {-ripple_vpp/2})
rvdda agg_b VDDA 10
vvddd VDDD 0 {vddd}

.save v(VDDA)
.include benches/conversion.spice

.control
meas tran ripple_v pp v(VDDA) from=4.5u to=132.5u
.endc
.end
