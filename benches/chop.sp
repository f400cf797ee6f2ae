Temperature sensor, test mode with a known OTA1 offset: conversions at K = 20 and K = 60
.include spice/tsense_ctrl.spice
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/tsense_core.spice
.include benches/stimulus.spice
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"] delay=100p
.param xhigh_temp = 27
.param kbit8=0 kbit7=0 kbit6=0 kbit5=0 kbit4=1 kbit3=0 kbit2=1 kbit1=0 kbit0=0 test_pin=1
.param inject = 300n
.param chop_os = 0

* SUPPLIES
vvdda vdda_src 0 {vdd}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

* KNOWN OFFSET
* A current into one folding node of OTA1 acts as an input offset behind the input chopper,
* so CHOP flips it like the OTA's own offset.
iinj 0 xdut.xint1.xota.fn {inject}

* THE SAME OTA AND CURRENT IN UNITY FEEDBACK
* A second bias cell feeds it. The feedback and the CMFB node are held by high-ohmic servos,
* because the switched-capacitor CMFB has no DC operating point of its own.
xbos VDDA 0 VDDA 0 0 0 0 vbpfo vbcfo ibo ibo2 vcmio vcmoo bias
rib2 ibo2 VDDA 10k
xos VDDA 0 ibo inps inns outps outns vcmoo chs chbs VDDA 0 0 VDDA ota1
iinjo 0 xos.fn {inject}
vchs chs 0 {vdd*chop_os}
vchbs chbs 0 {vdd*(1 - chop_os)}
eips sps 0 value={v(vcmio) - 0.5*(v(outps) - v(outns))}
eins sns 0 value={v(vcmio) + 0.5*(v(outps) - v(outns))}
rsps sps inps 1e9
rsns sns inns 1e9
cops outps 0 1p
cons outns 0 1p
ecms cmss 0 value={v(xos.bn) + 0.5*(v(outps) + v(outns)) - v(vcmoo)}
rcmss cmss xos.cmc 1e9

.save v(xdut.vbe1)

.control
alterparam xhigh_temp = $temp

* OFFSET, BOTH CHOPPER STATES
reset
op
let vos_chop0_mv = 1000*(v(outps) - v(outns))
print vos_chop0_mv
alterparam chop_os = 1
reset
op
let vos_chop1_mv = 1000*(v(outps) - v(outns))
print vos_chop1_mv
alterparam chop_os = 0

* K = 20
reset
tran 5n 133.5u
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran k20_d$bit find v(D$bit) at=133u
end
meas tran vbe_v avg v(xdut.vbe1) from=4.5u to=132.5u

* K = 60
alterparam kbit5 = 1
alterparam kbit3 = 1
alterparam kbit2 = 1
alterparam kbit4 = 1
reset
tran 5n 133.5u
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran k60_d$bit find v(D$bit) at=133u
end
.endc
.end
