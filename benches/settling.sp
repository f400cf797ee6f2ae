Front-end and first-integrator settling with the real arrays and switch drivers
.include spice/integ1.spice
.include spice/integ2.spice
.param xhigh_temp = 27
.param code = 16

* SUPPLY AND TRIM
vdd VDDA 0 {vdd}
vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
rt4 t4s TRIM4 1k
rt3 t3s TRIM3 1k
rt2 t2s TRIM2 1k
rt1 t1s TRIM1 1k
rt0 t0s TRIM0 1k

* CLOCK AND CONTROLS
* Rising CLK edges at 0.5 us + n us. Reset is released at 2.2 us, so sample 1 starts at 2.5 us.
* S alternates from sample 2 on and changes 0.3 ns after each falling edge, as the controller's does.
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
rrst rst_src RSTI 1k
vsel sel_src 0 pulse(0 {vdd} 4.0003u 1n 1n 999n 2u)
rsel sel_src S 1k
rtest TESTQ 0 1k
rchop CHOPI 0 1k

* VBE UNITS IN NORMAL MODE
* In phase 1 the P-half unit sits on VBE1 and the N-half unit on VSSA. When S is high they
* change places in phase 2.
vvp1 vp1_src 0 {vdd}
rvp1 vp1_src VP1 1k
rvn1 VN1 0 1k
evp2 vp2_src 0 value={vdd - v(sel_src)}
rvp2 vp2_src VP2 1k
rvn2 sel_src VN2 1k

* ANALOG CORE WITHOUT THE CONTROLLER
xbias VDDA 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBPF VBCF IB1 IB2 VCMI VCMO bias
xfe VDDA 0 VBPF VBCF VBE1 VBE2 frontend
xclk CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CMPCLK VDDA 0 clockgen
xdrv S TESTQ CHOPI RSTI P1 P2 VP1 VN1 VP2 VN2 E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B CHOP CHOPB RST RSTB
+ VDDA 0 swdrive
xint1 VDDA 0 VBE1 VBE2 VCMI VCMO IB1 U1P U1N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB E3 E3B E4 E4B E5 E6 E6B E7 E8 E8B
+ CHOP CHOPB RST RSTB integ1
xint2 VDDA 0 VCMI VCMO IB2 U1P U1N U2P U2N
+ P1 P1B P2 P2B P1E P1EB P2E P2EB RST RSTB integ2
xcmp CMPCLK U1P U1N U2P U2N Y VDDA 0 comparator

.save v(VBE1) v(VBE2) v(P1E) v(P2E) v(U1P) v(U1N) v(xint1.INP) v(xint1.INN)
.tran 2n 12.6u

.control
alterparam xhigh_temp = $temp
set worst1 = 0
set worst2 = 0
set worstg = 0
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  let vbe1_static = v(VBE1)
  let vbe2_static = v(VBE2)
  set vbe1_ref = "$&vbe1_static"
  set vbe2_ref = "$&vbe2_static"
  tran 2n 12.6u

* SAMPLES 6 TO 10
* The nth fall of P1E ends phase 1 of sample n - 2, the nth fall of P2E ends phase 2 of sample n - 3.
* The nodes are read 2 ns before the early phase falls, because the top-plate switches' own charge
* kicks the small VBE1 node through the unit capacitor once they start to open.
  let e1 = 0
  let e2 = 0
  let eg = 0
  foreach n 9 10 11 12 13
    meas tran t_p2 when v(P2E)=0.8 fall=$n
    let t_before = t_p2 - 2n
    meas tran v1_p2 find v(VBE1) at=$&t_before
    meas tran vgp find v(xint1.INP) at=$&t_before
    meas tran vgn find v(xint1.INN) at=$&t_before
    let d1 = abs(v1_p2 - $vbe1_ref)
    let dg = abs(vgp - vgn)
    if d1 > e1
      let e1 = d1
    end
    if dg > eg
      let eg = dg
    end
  end
  foreach n 8 9 10 11 12
    meas tran t_p1 when v(P1E)=0.8 fall=$n
    let t_before = t_p1 - 2n
    meas tran v2_p1 find v(VBE2) at=$&t_before
    let d2 = abs(v2_p1 - $vbe2_ref)
    if d2 > e2
      let e2 = d2
    end
  end
  let e1 = 1e6*e1
  let e2 = 1e6*e2
  let eg = 1e6*eg
  let vbe1_err_code{$c}_uv = e1
  let vbe2_err_code{$c}_uv = e2
  print vbe1_err_code{$c}_uv vbe2_err_code{$c}_uv
  if e1 > $worst1
    set worst1 = "$&e1"
  end
  if e2 > $worst2
    set worst2 = "$&e2"
  end
  if eg > $worstg
    set worstg = "$&eg"
  end
end

* WORST OF THE THREE CODES
let vbe1_err_uv = $worst1
let vbe2_err_uv = $worst2
let vg_err_uv = $worstg
print vbe1_err_uv vbe2_err_uv vg_err_uv
.endc
.end
