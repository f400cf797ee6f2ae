OTA2 loop gain in the integrating, hold and reset phases, open-loop gain, offset and slew

.param vcmi=0.5 vcmo=0.9 vref=0.9 step=0.2

* SWITCHES CLOSED OR OPEN FOR THE WHOLE RUN
.subckt tgate a b en enb vdda vssa
xn a en b vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
.ends

* Standard-Vt reset switches, because LVT ones would leak across Cint at ff_hot
.subckt tgate_sv a b en enb vdda vssa
xn a en b vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xp a enb b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
.ends

* BIAS CURRENT
* The bias cell is replaced by a PTAT current over the kit's resistor. ngspice drops that
* resistor's tc1, so the card's -2.47e-3/K is applied here to reach the real spread of IB.
vrs rs 0 1
xrs rs 0 0 sky130_fd_pr__res_xhigh_po W=1 L=100 mult=1 m=1
bref vdda nref i={4u * (-i(vrs)) * 211.9k * (temper + 273.15) / 300.15 / (1 - 2.47e-3*(temper - 27))}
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
vgi gi0 0 {vdd}
rgi gi0 gi 1k
vgib gib0 0 0
rgib gib0 gib 1k
vgr gr0 0 0
rgr gr0 gr 1k
vgrb grb0 0 {vdd}
rgrb grb0 grb 1k

* OTA CLOCK PHASES, HELD STATIC
* Integration is phi1 (P1 high), hold and reset are phi2.
vp1 p10 0 {vdd}
rp1 p10 p1 1k
vp1b p1b0 0 0
rp1b p1b0 p1b 1k
vp2 p20 0 0
rp2 p20 p2 1k
vp2b p2b0 0 {vdd}
rp2b p2b0 p2b 1k

* OTA IN ITS INTEGRATOR
xdut vddl 0 ibl inp inn outp outn vcmo p1 p1b p2 p2b ota2

* differential probe at the outputs
vzp up outp dc 0 ac 0
vzn un outn dc 0 ac 0
izp 0 up dc 0 ac 0
izn 0 un dc 0 ac 0

* integrating capacitors and reset switches
* Reset shorts the outputs and ties both inputs to VCMI, as the integrators do, so there is no
* differential loop in that phase and only its common-mode margin is printed.
xcip inp un sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcin inn up sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xrsp inp vcmi gr grb vdda 0 tgate_sv
xrsn inn vcmi gr grb vdda 0 tgate_sv
xrso up un gr grb vdda 0 tgate
cpinp inp 0 0.2p
cpinn inn 0 0.2p

* sampling capacitors, 0.25 pF a half, bottom plates on the reference while integrating
xtsp tpp inp gi gib vdda 0 tgate
xtsn tpn inn gi gib vdda 0 tgate
xthp tpp vcmi gib gi vdda 0 tgate
xthn tpn vcmi gib gi vdda 0 tgate
xcsp tpp bpp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcsn tpn bpn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xbsp bpp vrp vdda 0 vdda 0 tgate
xbsn bpn vrn vdda 0 vdda 0 tgate
vrp vrp0 0 dc {vref} pwl(0 {vref} 300n {vref} 303n {vref+step})
vrn vrn0 0 dc {vref} pwl(0 {vref} 300n {vref} 303n {vref-step})
rrp vrp0 vrp 1k
rrn vrn0 vrn 1k

* comparator input
ccmpp up 0 30f
ccmpn un 0 30f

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
esp sp0 0 value={vcmi - 0.5*(v(outp)-v(outn))}
esn sn0 0 value={vcmi + 0.5*(v(outp)-v(outn))}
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
xol vdda 0 ibo inpo inno outpo outno vcmo p1 p1b p2 p2b ota2
vvt vt 0 0
eerr err 0 value={v(vt) - (v(outpo)-v(outno))}
rlp err errl 1e9
clp errl 0 1
eipo ipo 0 value={vcmi + 0.5*v(errl)}
eino ino 0 value={vcmi - 0.5*v(errl)}
vaco inpo ipo dc 0 ac 0.5
vacn inno ino dc 0 ac 0.5 180
colp outpo 0 30f
coln outno 0 30f
ecmo cmso 0 value={v(xol.bn) + 0.5*(v(outpo)+v(outno)) - v(vcmo)}
rsvo cmso xol.cmc 1e7

* OFFSET IN UNITY FEEDBACK
xos vdda 0 ibs inps inns outps outns vcmo p1 p1b p2 p2b ota2
eips sps 0 value={vcmi - 0.5*(v(outps)-v(outns))}
eins sns 0 value={vcmi + 0.5*(v(outps)-v(outns))}
rsps sps inps 1e8
rsns sns inns 1e8
cops outps 0 1p
cons outns 0 1p
ecms cmss 0 value={v(xos.bn) + 0.5*(v(outps)+v(outns)) - v(vcmo)}
rcmss cmss xos.cmc 1e7

* The servo loops need more Newton steps than the default to settle with mismatch
.option itl1=1000

.control
save v(vdda) v(outp) v(outn) v(up) v(un) v(xdut.cmc) v(outpo) v(outno) v(inpo) v(inno) v(outps) v(outns)
save i(vzp) i(vzn) i(vcap) i(vcan) i(vcbp) i(vcbn) i(vddl) i(vibl)

* OFFSET
* Later operating points start from the previous one, so settings change by alter, never by reset.
op
let vdd_now = v(vdda)
set vdd_v = "$&vdd_now"
let vos = 1000*(v(outps)-v(outns))
set vos0 = "$&vos"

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
    alter @vgi[dc] = $vdd_v
    alter @vgib[dc] = 0
    alter @vp1[dc] = $vdd_v
    alter @vp1b[dc] = 0
    alter @vp2[dc] = 0
    alter @vp2b[dc] = $vdd_v
    alter @rsbp[resistance] = 1m
    alter @rsbn[resistance] = 1m
    alter @rsap[resistance] = 1e15
    alter @rsan[resistance] = 1e15
  else
    alter @vgi[dc] = 0
    alter @vgib[dc] = $vdd_v
    alter @vp1[dc] = 0
    alter @vp1b[dc] = $vdd_v
    alter @vp2[dc] = $vdd_v
    alter @vp2b[dc] = 0
    alter @rsbp[resistance] = 1e15
    alter @rsbn[resistance] = 1e15
    alter @rsap[resistance] = 1m
    alter @rsan[resistance] = 1m
  end
  if $phase = 0
    alter @vgr[dc] = $vdd_v
    alter @vgrb[dc] = 0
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
alter @vgr[dc] = 0
alter @vgrb[dc] = $vdd_v
alter @vgi[dc] = $vdd_v
alter @vgib[dc] = 0
alter @vp1[dc] = $vdd_v
alter @vp1b[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = $vdd_v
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
meas tran i_avg avg i(vddl) from=50n to=250n
meas tran i_ib avg i(vibl) from=50n to=250n
let slew_vpus = rate_max/1e6
let idd_ua = -i_avg*1e6
let ib_ua = i_ib*1e6
let vocm = 0.5*(v(outp)[100]+v(outn)[100])
let vos_mv = $vos0
let dc_gain_mid_db = $a_mid
let dc_gain_db = $a_mid
if $a_hi < dc_gain_db
  let dc_gain_db = $a_hi
end
if $a_lo < dc_gain_db
  let dc_gain_db = $a_lo
end
print dc_gain_db dc_gain_mid_db vos_mv
print slew_vpus idd_ua ib_ua vocm
.endc
.end
