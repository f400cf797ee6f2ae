controller code read-out for the measure tests
* Run from the project root after make rtl, with its output kept beside it as ctrl_code_n128.log.
.param vddd=1.8
.include spice/tsense_ctrl.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/tsense_ctrl.vvp"] delay=100p

vclk clk_src 0 pulse(0 {vddd} 1u 1n 1n 499n 1u)
rclk clk_src clk 100
cclk clk 0 20f
vrst rst_src 0 pwl(0 {vddd} 100n {vddd} 102n 0 2.3u 0 2.301u {vddd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 4.2u 0 4.202u {vddd})
rstart start_src start 1k
vy y_src 0 pulse(0 {vddd} 1.02u 2n 2n 3u 7u)
ry y_src y 1k
vnsel nsel 0 0
vtest test 0 0
vk8 k8 0 0
vk7 k7 0 0
vk6 k6 0 0
vk5 k5 0 {vddd}
vk4 k4 0 0
vk3 k3 0 0
vk2 k2 0 {vddd}
vk1 k1 0 {vddd}
vk0 k0 0 0

xctrl clk rst_n start nsel k8 k7 k6 k5 k4 k3 k2 k1 k0 test y
+ d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ done kerr s chop rsti testq tsense_ctrl

.control
set num_threads=1
tran 5n 137u
meas tran t_done when v(done)=0.9 rise=1
meas tran d17 find v(d17) at=136u
meas tran d16 find v(d16) at=136u
meas tran d15 find v(d15) at=136u
meas tran d14 find v(d14) at=136u
meas tran d13 find v(d13) at=136u
meas tran d12 find v(d12) at=136u
meas tran d11 find v(d11) at=136u
meas tran d10 find v(d10) at=136u
meas tran d9 find v(d9) at=136u
meas tran d8 find v(d8) at=136u
meas tran d7 find v(d7) at=136u
meas tran d6 find v(d6) at=136u
meas tran d5 find v(d5) at=136u
meas tran d4 find v(d4) at=136u
meas tran d3 find v(d3) at=136u
meas tran d2 find v(d2) at=136u
meas tran d1 find v(d1) at=136u
meas tran d0 find v(d0) at=136u
meas tran kerr avg v(kerr) from=10u to=130u
.endc
.end
