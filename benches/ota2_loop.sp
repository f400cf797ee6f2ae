OTA2 loop gain in the integrating, hold and reset phases, open-loop gain and slew, biased by the bias cell
.param xhigh_temp = 27
.param code = 16
.param step = 0.3

* SUPPLIES AND TRIM
vdd vdda 0 {vdd}
vddl vddl 0 {vdd}
vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* BIAS AND FRONT END
* A second bias cell feeds the open-loop copy, because each IB2 output serves one OTA.
xbias vdda 0 trim4 trim3 trim2 trim1 trim0 vbpf vbcf ib1 ib2 vcmi vcmo bias
xfe vdda 0 vbpf vbcf vbe1 vbe2 frontend
vib1 vdda ib1s 0
xlb1 ib1 ib1 ib1s ib1s sky130_fd_pr__pfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
xbiaso vdda 0 trim4 trim3 trim2 trim1 trim0 vbpfo vbcfo ib1o ibo vcmio vcmoo bias
vib1o vdda ib1os 0
xlb1o ib1o ib1o ib1os ib1os sky130_fd_pr__pfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0

* PHASES, HELD STATIC
* c1 = 1 integrates (phi1), 0 holds (phi2); crst = 1 resets; cslew = 1 opens the bottom-plate
* short and hands the bottom plates to the slew stimulus. Each control reaches the switches
* through 1 kOhm like a driver output.
vc1 c1 0 1
vcrst crst 0 0
vcslew cslew 0 0
ep1 p1s 0 value={vdd*v(c1)}
ep1b p1bs 0 value={vdd*(1 - v(c1))}
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp2 p1bs p2 1k
rp2b p1s p2b 1k
rp1e p1s p1e 1k
rp1eb p1bs p1eb 1k
rp2e p1bs p2e 1k
rp2eb p1s p2eb 1k
esh shs 0 value={vdd*v(c1)*(1 - v(cslew))}
eshb shbs 0 value={vdd*(1 - v(c1)*(1 - v(cslew)))}
rsh shs sh 1k
rshb shbs shb 1k
erst rsts 0 value={vdd*v(crst)}
erstb rstbs 0 value={vdd*(1 - v(crst))}
rrst rsts rst 1k
rrstb rstbs rstb 1k
eslew slews 0 value={vdd*v(cslew)}
eslewb slewbs 0 value={vdd*(1 - v(cslew))}
rgs slews gs 1k
rgsb slewbs gsb 1k

* OTA IN ITS INTEGRATOR
vibl ib2s ib2 0
xdut vddl 0 ib2s inp inn outp outn vcmo p1 p1b p2 p2b ota2

* differential probe at the outputs
vzp up outp dc 0 ac 0
vzn un outn dc 0 ac 0
izp 0 up dc 0 ac 0
izn 0 un dc 0 ac 0

* SECOND INTEGRATOR AROUND THE PROBE
* A copy of integ2 without its OTA, so that the probe sits between the OTA and its loads.
* Keep it equal to spice/integ2.spice. U1 comes from OTA1's outputs, held at VCMO through
* 1 kOhm here.
eu1 u1s 0 value={v(vcmo)}
ru1p u1s u1p 1k
ru1n u1s u1n 1k

* sampling capacitors
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* sample U1 (phase 2)
xsp1n botp p2 u1p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p botp p2b u1p vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1n botn p2 u1n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1p botn p2b u1n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpcn topp p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpcp topp p2eb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtncn topn p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtncp topn p2eb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrate (phase 1)
xshn botp sh botn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp botp shb botn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpin topp p1e inn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpip topp p1eb inn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnin topn p1e inp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnip topn p1eb inp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitors
xcip1 inp un sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcip2 inp un sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin1 inn up sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcin2 inn up sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* reset
xrpn inp rst vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpp inp rstb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnn inn rst vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnp inn rstb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron up rst un 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop up rstb un vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwtp topp 0 20f
cwtn topn 0 20f
cwbp botp 0 20f
cwbn botn 0 20f
cwip inp 0 20f
cwin inn 0 20f
cwop up 0 40f
cwon un 0 40f

* SLEW STIMULUS
* Steps the bottom plates by +/- 0.3 V through 1 kOhm while phase 1 holds and their short is open.
vsp ssp0 0 dc 0.9 pwl(0 0.9 300n 0.9 303n {0.9 + step})
vsn ssn0 0 dc 0.9 pwl(0 0.9 300n 0.9 303n {0.9 - step})
rsp ssp0 ssp 1k
rsn ssn0 ssn 1k
xsspn botp gs ssp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsspp botp gsb ssp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnn botn gs ssn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssnp botn gsb ssn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, clock low, U1 pair at VCMO
rck 0 cmpclk 1k
xcmp cmpclk u1p u1n up un y vdda 0 comparator

* common-mode probe across the closed CMFB switches of the set that drives CMC
vcap xdut.cmc mcap dc 0 ac 0
rsap xdut.acp mcap 1e15
vcan xdut.cmc mcan dc 0 ac 0
rsan xdut.acn mcan 1e15
vcbp xdut.cmc mcbp dc 0 ac 0
rsbp xdut.bcp mcbp 1m
vcbn xdut.cmc mcbn dc 0 ac 0
rsbn xdut.bcn mcbn 1m
icm 0 xdut.cmc dc 0 ac 0

* DC SERVOS
* The inputs and CMC hold only charge, so their DC levels are set through large resistors
* from low-passed servos that carry no signal. CMC follows BN + VOCM - VCMO, the steady
* state of the SC CMFB. Leakage at ff_hot limits these resistors to 100 Mohm and 10 Mohm.
esp sp0 0 value={v(vcmi) - 0.5*(v(outp)-v(outn))}
esn sn0 0 value={v(vcmi) + 0.5*(v(outp)-v(outn))}
rlsp sp0 spl 1e9
rlsn sn0 snl 1e9
clsp spl 0 1
clsn snl 0 1
ebsp sp 0 spl 0 1
ebsn sn 0 snl 0 1
rtsp sp inp 1e8
rtsn sn inn 1e8
ecm cms0 0 value={v(xdut.bn) + 0.5*(v(outp)+v(outn)) - v(vcmo)}
rlcm cms0 cmsl 1e9
clcm cmsl 0 1
ebcm cms 0 cmsl 0 1
rtcm cms xdut.cmc 1e7

* OPEN-LOOP GAIN
xol vdda 0 ibo inpo inno outpo outno vcmoo p1 p1b p2 p2b ota2
vvt vt 0 0
eerr err 0 value={v(vt) - (v(outpo)-v(outno))}
rlp err errl 1e9
clp errl 0 1
eipo ipo 0 value={v(vcmio) + 0.5*v(errl)}
eino ino 0 value={v(vcmio) - 0.5*v(errl)}
vaco inpo ipo dc 0 ac 0.5
vacn inno ino dc 0 ac 0.5 180
colp outpo 0 30f
coln outno 0 30f
ecmo cmso 0 value={v(xol.bn) + 0.5*(v(outpo)+v(outno)) - v(vcmoo)}
rsvo cmso xol.cmc 1e7

* The servo loops need more Newton steps than the default to settle
.option itl1=1000

.control
save v(vdda) v(outp) v(outn) v(up) v(un) v(inp) v(inn) v(xdut.cmc) v(outpo) v(outno) v(inpo) v(inno)
save i(vzp) i(vzn) i(vcap) i(vcan) i(vcbp) i(vcbn) i(vddl) i(vibl)

* BIAS RESISTOR AT THE CORNER TEMPERATURE
* Later operating points start from the previous one, so settings change by alter, never by reset.
alterparam xhigh_temp = $temp
reset
op
let vdd_now = v(vdda)
set vdd_v = "$&vdd_now"

* OPEN-LOOP GAIN AT THE EDGES OF THE OUTPUT RANGE
alter @vvt[dc] = 0.5
ac lin 1 2 2
let a = real(db((v(outpo)-v(outno))/(v(inpo)-v(inno))))
set a_hi = "$&a"
alter @vvt[dc] = -0.5
ac lin 1 2 2
let a = real(db((v(outpo)-v(outno))/(v(inpo)-v(inno))))
set a_lo = "$&a"
alter @vvt[dc] = 0
ac lin 1 2 2
let a = real(db((v(outpo)-v(outno))/(v(inpo)-v(inno))))
set a_mid = "$&a"

* LOOP GAIN IN EACH PHASE
* phase 2 integrates (phi1), 1 holds (phi2), 0 resets (phi2, outputs shorted, inputs on VCMI)
foreach phase 2 1 0
  if $phase = 2
    alter @vc1[dc] = 1
    alter @rsbp[resistance] = 1m
    alter @rsbn[resistance] = 1m
    alter @rsap[resistance] = 1e15
    alter @rsan[resistance] = 1e15
  else
    alter @vc1[dc] = 0
    alter @rsbp[resistance] = 1e15
    alter @rsbn[resistance] = 1e15
    alter @rsap[resistance] = 1m
    alter @rsan[resistance] = 1m
  end
  if $phase = 0
    alter @vcrst[dc] = 1
    alter @rtsp[resistance] = 1e15
    alter @rtsn[resistance] = 1e15
  end

  * differential voltage, differential current
  alter @vzp[acmag]=1
  alter @vzn[acmag]=1
  alter @vzn[acphase]=180
  ac dec 20 10 1g
  set dmv = $curplot
  alter @vzp[acmag]=0
  alter @vzn[acmag]=0
  alter @izp[acmag]=1
  alter @izn[acmag]=1
  alter @izn[acphase]=180
  ac dec 20 10 1g
  set dmi = $curplot
  alter @izp[acmag]=0
  alter @izn[acmag]=0

  * common-mode voltage, common-mode current
  alter @vcap[acmag]=1
  alter @vcan[acmag]=1
  alter @vcbp[acmag]=1
  alter @vcbn[acmag]=1
  ac dec 20 10 1g
  set cmv = $curplot
  alter @vcap[acmag]=0
  alter @vcan[acmag]=0
  alter @vcbp[acmag]=0
  alter @vcbn[acmag]=0
  alter @icm[acmag]=1
  ac dec 20 10 1g
  set cmi = $curplot
  alter @icm[acmag]=0

  * double-injection return ratio
  let tv = -({$dmv}.v(outp)-{$dmv}.v(outn))/({$dmv}.v(up)-{$dmv}.v(un))
  let ia = {$dmi}.vzn#branch - {$dmi}.vzp#branch
  let ti = -ia/(ia + 2)
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tvc = -({$cmv}.v(xdut.cmc) - 1)/{$cmv}.v(xdut.cmc)
  let iac = -({$cmi}.vcap#branch + {$cmi}.vcan#branch + {$cmi}.vcbp#branch + {$cmi}.vcbn#branch)
  let tic = -iac/(iac + 1)
  let tcm = (tvc*tic - 1)/(tvc + tic + 2)
  let mag_dm = db(tdm)
  let ph_dm = 180/pi*cph(tdm)
  let mag_cm = db(tcm)
  let ph_cm = 180/pi*cph(tcm)

  * feedback factor, from the probe side of the outputs to the inputs
  let fb = abs(({$dmv}.v(inp)-{$dmv}.v(inn))/({$dmv}.v(up)-{$dmv}.v(un)))

  * the servo resistors bend the phase below 1 kHz, so unwrapping is referred to 10 kHz (point 60)
  let ph_ref = ph_dm[60]
  let ph_dm = ph_dm - 360*floor((ph_ref + 180)/360)
  let ph_ref = ph_cm[60]
  let ph_cm = ph_cm - 360*floor((ph_ref + 180)/360)

  * a loop that never reaches 0 dB has no margin to print, so its peak is printed instead
  let peak_dm = vecmax(mag_dm)
  let peak_cm = vecmax(mag_cm)
  if peak_dm > 0
    meas ac f_dm when mag_dm=0 cross=last
    meas ac p_dm find ph_dm when mag_dm=0 cross=last
    meas ac fb_dm find fb when mag_dm=0 cross=last
    let pm = 180 + p_dm
    if $phase = 2
      let pm_deg = pm
      let loop_ugf_mhz = f_dm/1e6
      let beta = fb_dm
      let gbw_mhz = loop_ugf_mhz/beta
      print pm_deg loop_ugf_mhz beta gbw_mhz
    end
    if $phase = 1
      let pm_hold_deg = pm
      let beta_hold = fb_dm
      print pm_hold_deg beta_hold
    end
    if $phase = 0
      let pm_reset_deg = pm
      print pm_reset_deg
    end
  else
    let dm_peak_db_{$phase} = peak_dm
    print dm_peak_db_{$phase}
  end
  if peak_cm > 0
    meas ac f_cm when mag_cm=0 cross=last
    meas ac p_cm find ph_cm when mag_cm=0 cross=last
    let cm_pm = 180 + p_cm
    if $phase = 2
      let cm_pm_deg = cm_pm
      let cm_ugf_mhz = f_cm/1e6
      print cm_pm_deg cm_ugf_mhz
    end
    if $phase = 1
      let cm_pm_hold_deg = cm_pm
      print cm_pm_hold_deg
    end
    if $phase = 0
      let cm_pm_reset_deg = cm_pm
      print cm_pm_reset_deg
    end
  else
    let cm_peak_db_{$phase} = peak_cm
    print cm_peak_db_{$phase}
  end
end

* SLEW AND IDLE CURRENT, INTEGRATING PHASE
alter @vcrst[dc] = 0
alter @vc1[dc] = 1
alter @vcslew[dc] = 1
alter @rsbp[resistance] = 1m
alter @rsbn[resistance] = 1m
alter @rsap[resistance] = 1e15
alter @rsan[resistance] = 1e15
alter @rtsp[resistance] = 1e8
alter @rtsn[resistance] = 1e8
tran 1n 900n
let vod = v(outp)-v(outn)
let rate = abs(deriv(vod))
meas tran rate_max max rate from=290n to=800n
meas tran vod_start find vod at=290n
meas tran vod_end find vod at=880n
meas tran i_avg avg i(vddl) from=50n to=250n
meas tran i_ib avg i(vibl) from=50n to=250n
let slew_vpus = rate_max/1e6
let step_v = abs(vod_end - vod_start)
let idd_ua = -i_avg*1e6
let ib_ua = i_ib*1e6
let vocm = 0.5*(v(outp)[100]+v(outn)[100])
let dc_gain_mid_db = $a_mid
let dc_gain_db = $a_mid
if $a_hi < dc_gain_db
  let dc_gain_db = $a_hi
end
if $a_lo < dc_gain_db
  let dc_gain_db = $a_lo
end
print dc_gain_db dc_gain_mid_db
print slew_vpus step_v idd_ua ib_ua vocm
.endc
.end
