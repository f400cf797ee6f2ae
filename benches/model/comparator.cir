* Comparator for the model's trip point; one strobe a transient.
* Its inputs sit at VCMO, which the OTA runs give at each temperature, so the bias cell is left out
* (the netlist still holds it, so xhigh_temp is defined).

.param xhigh_temp = 27

* SUPPLY AND COMMON MODE
vdd vdda 0 {vdd}
vcm vcm 0 0.9

* INPUTS
* The U1 pair takes vdif about VCMO, the U2 pair sits at VCMO. Each input comes through 1 kOhm.
vdif dif 0 0
eu1p u1ps 0 value={v(vcm) + 0.5*v(dif)}
eu1n u1ns 0 value={v(vcm) - 0.5*v(dif)}
ru1p u1ps u1p 1k
ru1n u1ns u1n 1k
ru2p vcm u2p 1k
ru2n vcm u2n 1k

* STROBE
* Reset for 5 ns, then evaluate. 1 ns edges through 1 kOhm, like the clock generator's output.
vclk clks 0 pulse(0 {vdd} 5n 1n 1n 40n 100n)
rclk clks cmpclk 1k

xdut cmpclk u1p u1n u2p u2n y vdda 0 comparator
cy y 0 5f
