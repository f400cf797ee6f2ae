OTA1 loop gain in the integrating, hold and reset phases, open-loop gain, offset and slew

.param vcmi=0.5 vcmo=0.9 vbe1=0.7 step=0.2
.param ph_int=1 ph_rst=0 vt_ol=0 chop_os=0 tr=0
.param r_in_sel={1m + ph_rst*1e15 + tr*1e15}
.param l_servo={1e12*(1-tr) + 1u*tr}
.param r_servo={1e15*(1-tr) + 1e7*tr}
.param r_a_sel={1m + (1-ph_int)*1e15}
.param r_b_sel={1m + ph_int*1e15}

* SWITCHES CLOSED OR OPEN FOR THE WHOLE RUN
.subckt tgate a b en enb vdda vssa
xn a en b vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
.ends

* BIAS CURRENT
* The bias cell is replaced by a PTAT current over the kit's resistor. ngspice drops that
* resistor's tc1, so the card's -2.47e-3/K is applied here to reach the real spread of IB.
vrs rs 0 1
xrs rs 0 0 sky130_fd_pr__res_xhigh_po W=1 L=100 mult=1 m=1
bref vdda nref i={10u * (-i(vrs)) * 211.9k * (temper + 273.15) / 300.15 / (1 - 2.47e-3*(temper - 27))}
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vibl ibl ibl1 0
xmib1 ibl1 nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmib2 ibo nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmib3 ibs nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* SUPPLIES, REFERENCES AND STATIC CONTROLS
vdd vdda 0 {vdd}
vddl vddl 0 {vdd}
vcmo vcmo0 0 {vcmo}
rcmo vcmo0 vcmo 1k
ccmo vcmo 0 10p
vcmi vcmi0 0 {vcmi}
rcmi vcmi0 vcmi 1k
ccmi vcmi 0 10p
vgi gi0 0 {vdd*ph_int}
rgi gi0 gi 1k
vgib gib0 0 {vdd*(1-ph_int)}
rgib gib0 gib 1k
vgr gr0 0 {vdd*ph_rst}
rgr gr0 gr 1k
vgrb grb0 0 {vdd*(1-ph_rst)}
rgrb grb0 grb 1k
vchl chl0 0 0
rchl chl0 chl 1k
vchbl chbl0 0 {vdd}
rchbl chbl0 chbl 1k

* OTA CLOCK PHASES, HELD STATIC
* Integration is phi2 (P2 high), hold and reset are phi1.
vp2 p20 0 {vdd*ph_int}
rp2 p20 p2 1k
vp2b p2b0 0 {vdd*(1-ph_int)}
rp2b p2b0 p2b 1k
vp1 p10 0 {vdd*(1-ph_int)}
rp1 p10 p1 1k
vp1b p1b0 0 {vdd*ph_int}
rp1b p1b0 p1b 1k

* OTA IN ITS INTEGRATOR
xdut vddl 0 ibl inp inn outp outn vcmo chl chbl p1 p1b p2 p2b ota1

* differential probe at the outputs
vzp up outp dc 0 ac 0
vzn un outn dc 0 ac 0
izp 0 up dc 0 ac 0
izn 0 un dc 0 ac 0

* integrating capacitors and reset switches
xcip inp un sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xcin inn up sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xrsp inp un gr grb vdda 0 tgate
xrsn inn up gr grb vdda 0 tgate
cpinp inp 0 1.5p
cpinn inn 0 1.5p

* sampling arrays, 15 units of 0.4 pF a half
xtsp tpp inp gi gib vdda 0 tgate
xtsn tpn inn gi gib vdda 0 tgate
xthp tpp vcmi gib gi vdda 0 tgate
xthn tpn vcmi gib gi vdda 0 tgate
xcsp tpp bpp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=15 m=15
xcsn tpn bpn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=15 m=15
xbsp bpp vbep vdda 0 vdda 0 tgate
xbsn bpn vben vdda 0 vdda 0 tgate
vbep vbep0 0 dc {vbe1} pwl(0 {vbe1} 300n {vbe1} 303n {vbe1+step})
vben vben0 0 dc {vbe1} pwl(0 {vbe1} 300n {vbe1} 303n {vbe1-step})
rbep vbep0 vbep 3k
rben vben0 vben 3k

* next stage sampling capacitors and comparator input
xs2p up s2bp gi gib vdda 0 tgate
xs2n un s2bn gi gib vdda 0 tgate
xc2p s2tp s2bp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xc2n s2tn s2bn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xt2p s2tp vcmi gi gib vdda 0 tgate
xt2n s2tn vcmi gi gib vdda 0 tgate
ccmpp up 0 30f
ccmpn un 0 30f

* common-mode probe across the closed CMFB switches of the set that drives CMC
vcap xdut.cmc mcap dc 0 ac 0
rsap xdut.acp mcap {r_a_sel}
vcan xdut.cmc mcan dc 0 ac 0
rsan xdut.acn mcan {r_a_sel}
vcbp xdut.cmc mcbp dc 0 ac 0
rsbp xdut.bcp mcbp {r_b_sel}
vcbn xdut.cmc mcbn dc 0 ac 0
rsbn xdut.bcn mcbn {r_b_sel}
icm 0 xdut.cmc dc 0 ac 0

* DC servos
* The inputs and CMC hold only charge, so their DC levels come through 1e12 H inductors,
* open above a few hertz. CMC follows BN + VOCM - VCMO, the steady state of the SC CMFB.
* Such inductors stall the transient, so 10 Mohm takes their place there (tr = 1).
esp sp 0 value={vcmi - 0.5*(v(outp)-v(outn))}
esn sn 0 value={vcmi + 0.5*(v(outp)-v(outn))}
lsp sp sp1 {l_servo}
lsn sn sn1 {l_servo}
rsp sp1 inp {r_in_sel}
rsn sn1 inn {r_in_sel}
rtsp sp inp {r_servo}
rtsn sn inn {r_servo}
ecm cms 0 value={v(xdut.bn) + 0.5*(v(outp)+v(outn)) - v(vcmo)}
lcm cms cms1 {l_servo}
rcm cms1 xdut.cmc {1m + tr*1e15}
rtcm cms xdut.cmc {r_servo}

* OPEN-LOOP GAIN
xol vdda 0 ibo inpo inno outpo outno vcmo chl chbl p1 p1b p2 p2b ota1
eerr err 0 value={vt_ol - (v(outpo)-v(outno))}
rlp err errl 1e9
clp errl 0 1
eipo ipo 0 value={vcmi + 0.5*v(errl)}
eino ino 0 value={vcmi - 0.5*v(errl)}
vaco inpo ipo dc 0 ac 0.5
vacn inno ino dc 0 ac 0.5 180
xlop outpo 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xlon outno 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
ecmo cmso 0 value={v(xol.bn) + 0.5*(v(outpo)+v(outno)) - v(vcmo)}
rsvo cmso xol.cmc 1e9

* OFFSET IN UNITY FEEDBACK
xos vdda 0 ibs inps inns outps outns vcmo chs chbs p1 p1b p2 p2b ota1
vchs chs 0 {vdd*chop_os}
vchbs chbs 0 {vdd*(1-chop_os)}
eips sps 0 value={vcmi - 0.5*(v(outps)-v(outns))}
eins sns 0 value={vcmi + 0.5*(v(outps)-v(outns))}
rsps sps inps 1e9
rsns sns inns 1e9
cops outps 0 1p
cons outns 0 1p
ecms cmss 0 value={v(xos.bn) + 0.5*(v(outps)+v(outns)) - v(vcmo)}
rcmss cmss xos.cmc 1e9

* Typical-corner levels as a first guess, so that the operating point converges with mismatch
.nodeset v(xdut.tail)=1.2 v(xdut.fn)=0.3 v(xdut.fp)=0.3 v(xdut.sn)=1.52 v(xdut.sp)=1.52 v(xdut.bn)=0.77 v(xdut.bnc)=0.99 v(xdut.bpc)=0.37 v(xdut.cmc)=0.72 v(xdut.xp)=0.886 v(xdut.xn)=0.886 v(xdut.gp)=0.5 v(xdut.gn)=0.5 v(xdut.ib)=0.66
.nodeset v(xol.tail)=1.2 v(xol.fn)=0.3 v(xol.fp)=0.3 v(xol.sn)=1.52 v(xol.sp)=1.52 v(xol.bn)=0.77 v(xol.bnc)=0.99 v(xol.bpc)=0.37 v(xol.cmc)=0.72 v(xol.xp)=0.886 v(xol.xn)=0.886 v(xol.gp)=0.5 v(xol.gn)=0.5 v(xol.ib)=0.66
.nodeset v(xos.tail)=1.2 v(xos.fn)=0.3 v(xos.fp)=0.3 v(xos.sn)=1.52 v(xos.sp)=1.52 v(xos.bn)=0.77 v(xos.bnc)=0.99 v(xos.bpc)=0.37 v(xos.cmc)=0.72 v(xos.xp)=0.886 v(xos.xn)=0.886 v(xos.gp)=0.5 v(xos.gn)=0.5 v(xos.ib)=0.66
.nodeset v(outp)=0.886 v(outn)=0.886 v(outpo)=0.886 v(outno)=0.886 v(outps)=0.886 v(outns)=0.886

.control
save all

* OFFSET, BOTH CHOPPER STATES
op
let vos = 1000*(v(outps)-v(outns))
set vos0 = "$&vos"
alterparam chop_os=1
reset
op
let vos = 1000*(v(outps)-v(outns))
set vos1 = "$&vos"
alterparam chop_os=0

* OPEN-LOOP GAIN AT THE EDGES OF THE OUTPUT RANGE
alterparam vt_ol=0.5
reset
ac lin 1 2 2
let a = real(db((v(outpo)-v(outno))/(v(inpo)-v(inno))))
set a_hi = "$&a"
alterparam vt_ol=-0.5
reset
ac lin 1 2 2
let a = real(db((v(outpo)-v(outno))/(v(inpo)-v(inno))))
set a_lo = "$&a"
alterparam vt_ol=0
reset
ac lin 1 2 2
let a = real(db((v(outpo)-v(outno))/(v(inpo)-v(inno))))
set a_mid = "$&a"

* LOOP GAIN IN EACH PHASE
* phase 2 integrates, 1 holds, 0 resets
foreach phase 2 1 0
  if $phase = 2
    alterparam ph_int=1
    alterparam ph_rst=0
  end
  if $phase = 1
    alterparam ph_int=0
    alterparam ph_rst=0
  end
  if $phase = 0
    alterparam ph_int=0
    alterparam ph_rst=1
  end
  reset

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

  * a loop that never reaches 0 dB has no margin to print, so its peak is printed instead
  let peak_dm = vecmax(mag_dm)
  let peak_cm = vecmax(mag_cm)
  if peak_dm > 0
    meas ac f_dm when mag_dm=0
    meas ac p_dm find ph_dm when mag_dm=0
    let pm = 180 + p_dm
    if $phase = 2
      let pm_deg = pm
      let gbw_mhz = f_dm/1e6
      print pm_deg gbw_mhz
    end
    if $phase = 1
      let pm_hold_deg = pm
      print pm_hold_deg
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
    meas ac f_cm when mag_cm=0
    meas ac p_cm find ph_cm when mag_cm=0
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
alterparam ph_int=1
alterparam ph_rst=0
alterparam tr=1
reset
tran 1n 900n
let vod = v(outp)-v(outn)
let rate = abs(deriv(vod))
meas tran rate_max max rate from=290n to=800n
meas tran i_avg avg i(vddl) from=50n to=250n
meas tran i_ib avg i(vibl) from=50n to=250n
let slew_vpus = rate_max/1e6
let idd_ua = -i_avg*1e6
let ib_ua = i_ib*1e6
let vocm = 0.5*(v(outp)[100]+v(outn)[100])
let vos_chop0_mv = $vos0
let vos_chop1_mv = $vos1
let dc_gain_mid_db = $a_mid
let dc_gain_db = $a_mid
if $a_hi < dc_gain_db
  let dc_gain_db = $a_hi
end
if $a_lo < dc_gain_db
  let dc_gain_db = $a_lo
end
print dc_gain_db dc_gain_mid_db vos_chop0_mv vos_chop1_mv
print slew_vpus idd_ua ib_ua vocm
.endc
.end
