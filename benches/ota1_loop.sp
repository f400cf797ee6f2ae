OTA1 loop gain in the integrating, hold and reset phases, open-loop gain and slew, biased by the bias cell
.param xhigh_temp = 27
.param code = 16
.param step = 0.75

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
* A second bias cell feeds the open-loop copy, because each IB1 output serves one OTA.
xbias vdda 0 trim4 trim3 trim2 trim1 trim0 vbpf vbcf ib1 ib2 vcmi vcmo bias
xfe vdda 0 vbpf vbcf vbe1 vbe2 frontend
vib2 vdda ib2s 0
xlb2 ib2 ib2 ib2s ib2s sky130_fd_pr__pfet_01v8 L=2 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0
xbiaso vdda 0 trim4 trim3 trim2 trim1 trim0 vbpfo vbcfo ibo ib2o vcmio vcmoo bias
vib2o vdda ib2os 0
xlb2o ib2o ib2o ib2os ib2os sky130_fd_pr__pfet_01v8 L=2 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0

* PHASES, HELD STATIC
* c2 = 1 integrates (phi2), 0 holds (phi1); crst = 1 resets; cslew = 1 hands the VBE units to
* the slew stimulus. Each control reaches the switches through 1 kOhm like a driver output.
vc2 c2 0 1
vcrst crst 0 0
vcslew cslew 0 0
ep2 p2s 0 value={vdd*v(c2)}
ep2b p2bs 0 value={vdd*(1 - v(c2))}
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp1 p2bs p1 1k
rp1b p2s p1b 1k
rp2e p2s p2e 1k
rp2eb p2bs p2eb 1k
rp1e p2bs p1e 1k
rp1eb p2s p1eb 1k
erst rsts 0 value={vdd*v(crst)}
erstb rstbs 0 value={vdd*(1 - v(crst))}
rrst rsts rst 1k
rrstb rstbs rstb 1k
eunit units 0 value={vdd*(1 - v(cslew))}
eslew slews 0 value={vdd*v(cslew)}
reslw slews gs 1k
regsb units gsb 1k
re5 units e5 1k
re7 units e7 1k
vhi hi 0 {vdd}
re3 p2bs e3 1k
re3b p2s e3b 1k
re4 p2s e4 1k
re4b p2bs e4b 1k
re6 0 e6 1k
re6b hi e6b 1k
re8 0 e8 1k
re8b hi e8b 1k
rch 0 chop 1k
rchb hi chopb 1k

* OTA IN ITS INTEGRATOR
vibl ib1s ib1 0
xdut vddl 0 ib1s inp inn outp outn vcmo chop chopb p1 p1b p2 p2b ota1

* differential probe at the outputs
vzp up outp dc 0 ac 0
vzn un outn dc 0 ac 0
izp 0 up dc 0 ac 0
izn 0 un dc 0 ac 0

* FIRST INTEGRATOR AROUND THE PROBE
* A copy of integ1 without its OTA, so that the probe sits between the OTA and its loads.
* Keep it equal to spice/integ1.spice. Phase 2 takes the P-half delta-VBE bank from VBE1 to
* VBE2 and the N-half bank from VBE2 to VBE1 (s = 0), and the VBE units stay on VSSA.

* top plates
xtp1n tpp p1e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp1p tpp p1eb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1n tpn p1e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1p tpn p1eb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2n tpp p2e inp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2p tpp p2eb inp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2n tpn p2e inn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2p tpn p2eb inn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delta-VBE units
xcpd1 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd2 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd3 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd4 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd5 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd6 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd7 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd8 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd9 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd10 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd11 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd12 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd13 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcpd14 tpp bpd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd1 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd2 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd3 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd4 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd5 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd6 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd7 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd8 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd9 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd10 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd11 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd12 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd13 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnd14 tpn bnd sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1

* VBE units
xcpv tpp bpv sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1
xcnv tpn bnv sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9 MF=1 m=1

* bottom plates
xbpd1n bpd e3 vbe1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd1p bpd e3b vbe1 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpd2n bpd e4 vbe2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd2p bpd e4b vbe2 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbnd2n bnd e3 vbe2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnd2p bnd e3b vbe2 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbnd1n bnd e4 vbe1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnd1p bnd e4b vbe1 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpv0 bpv e5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpv1n bpv e6 vbe1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpv1p bpv e6b vbe1 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnv0 bnv e7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnv1n bnv e8 vbe1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnv1p bnv e8b vbe1 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitors
xcip1 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip2 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip3 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip4 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip5 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip6 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip7 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcip8 inp un sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin1 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin2 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin3 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin4 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin5 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin6 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin7 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcin8 inn up sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1

* reset
xrpn inp rst vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpp inp rstb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnn inn rst vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnp inn rstb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron up rst un 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop up rstb un vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwtp tpp 0 150f
cwtn tpn 0 150f
cwip inp 0 100f
cwin inn 0 100f
cwbpd bpd 0 200f
cwbnd bnd 0 200f
cwbpv bpv 0 30f
cwbnv bnv 0 30f
cwop up 0 60f
cwon un 0 60f

* SLEW STIMULUS
* Steps the two VBE units by +/- 0.75 V through 3 kOhm while phase 2 holds.
vsp ssp0 0 dc 0.9 pwl(0 0.9 300n 0.9 303n {0.9 + step})
vsn ssn0 0 dc 0.9 pwl(0 0.9 300n 0.9 303n {0.9 - step})
rsp ssp0 ssp 3k
rsn ssn0 ssn 3k
xsspn bpv gs ssp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsspp bpv gsb ssp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnn bnv gs ssn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssnp bnv gsb ssn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND INTEGRATOR INPUT
* integ2 samples U1 in phase 2 and shorts its bottom plates in phase 1. Its top plates go to
* OTA2's virtual grounds in phase 1, held here at VCMI through 1 kOhm.
xsp1n s2bp p2 up 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p s2bp p2b up vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1n s2bn p2 un 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1p s2bn p2b un vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p s2tp s2bp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xc2n s2tn s2bn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xtpcn s2tp p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpcp s2tp p2eb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtncn s2tn p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtncp s2tn p2eb vcmi vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshn s2bp p1 s2bn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp s2bp p1b s2bn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpin s2tp p1e vg2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpip s2tp p1eb vg2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnin s2tn p1e vg2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnip s2tn p1eb vg2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rvg2 vcmi vg2 1k
cw2tp s2tp 0 20f
cw2tn s2tn 0 20f
cw2bp s2bp 0 20f
cw2bn s2bn 0 20f

* comparator, clock low
rck 0 cmpclk 1k
xcmp cmpclk up un vcmo vcmo y vdda 0 comparator

* common-mode probe across the closed CMFB switches of the set that drives CMC
vcap xdut.cmc mcap dc 0 ac 0
rsap xdut.acp mcap 1m
vcan xdut.cmc mcan dc 0 ac 0
rsan xdut.acn mcan 1m
vcbp xdut.cmc mcbp dc 0 ac 0
rsbp xdut.bcp mcbp 1e15
vcbn xdut.cmc mcbn dc 0 ac 0
rsbn xdut.bcn mcbn 1e15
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
xol vdda 0 ibo inpo inno outpo outno vcmoo chop chopb p1 p1b p2 p2b ota1
vvt vt 0 0
eerr err 0 value={v(vt) - (v(outpo)-v(outno))}
rlp err errl 1e9
clp errl 0 1
eipo ipo 0 value={v(vcmio) + 0.5*v(errl)}
eino ino 0 value={v(vcmio) - 0.5*v(errl)}
vaco inpo ipo dc 0 ac 0.5
vacn inno ino dc 0 ac 0.5 180
xlop outpo 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xlon outno 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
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
* phase 2 integrates (phi2), 1 holds (phi1), 0 resets (phi1, outputs shorted, inputs on VCMI)
foreach phase 2 1 0
  if $phase = 2
    alter @vc2[dc] = 1
    alter @rsap[resistance] = 1m
    alter @rsan[resistance] = 1m
    alter @rsbp[resistance] = 1e15
    alter @rsbn[resistance] = 1e15
  else
    alter @vc2[dc] = 0
    alter @rsap[resistance] = 1e15
    alter @rsan[resistance] = 1e15
    alter @rsbp[resistance] = 1m
    alter @rsbn[resistance] = 1m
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
alter @vc2[dc] = 1
alter @vcslew[dc] = 1
alter @rsap[resistance] = 1m
alter @rsan[resistance] = 1m
alter @rsbp[resistance] = 1e15
alter @rsbn[resistance] = 1e15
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
