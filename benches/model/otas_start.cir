* Starting point of the OTA decks, written by `python3 -m tsense.startpoint write`
* from operating points without mismatch at tt, ss_cold, ff_hot.
* Each node is a + b (vdd - 1.8) + c (T - 30) + d (T - 30)^2, with T = xhigh_temp,
* 41 mV at most from those points.
.param ns_dv = {vdd - 1.8}
.param ns_dt = {xhigh_temp - 30}
.nodeset v(ib1)={0.6690+0.9979*ns_dv+9.6535e-04*ns_dt-1.107e-06*ns_dt*ns_dt}
+ v(ib2)={0.6765+0.9975*ns_dv+9.7075e-04*ns_dt-1.136e-06*ns_dt*ns_dt}
+ v(vbcf)={0.5746+1.2078*ns_dv-1.1467e-03*ns_dt-2.967e-06*ns_dt*ns_dt}
+ v(vbe1)={0.6928-0.0030*ns_dv-1.6999e-03*ns_dt-3.373e-07*ns_dt*ns_dt}
+ v(vbe2)={0.7358-0.0025*ns_dv-1.5524e-03*ns_dt-2.997e-07*ns_dt*ns_dt}
+ v(vbpf)={0.3255+0.8602*ns_dv-4.9696e-04*ns_dt-3.084e-06*ns_dt*ns_dt}
+ v(vcmi)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(vcmo)={0.9029+0.0296*ns_dv-9.3220e-04*ns_dt+8.338e-07*ns_dt*ns_dt}
+ v(xbias.d)={1.0476+0.9851*ns_dv-7.9474e-04*ns_dt-2.534e-06*ns_dt*ns_dt}
+ v(xbias.dc)={0.2512-0.0077*ns_dv+9.6959e-04*ns_dt+1.657e-06*ns_dt*ns_dt}
+ v(xbias.gc)={0.2457-0.0146*ns_dv+9.6883e-04*ns_dt+1.555e-06*ns_dt*ns_dt}
+ v(xbias.gi)={1.0187+0.3852*ns_dv-3.4999e-04*ns_dt+3.694e-07*ns_dt*ns_dt}
+ v(xbias.go)={0.2869+0.2965*ns_dv+3.4889e-04*ns_dt-2.247e-07*ns_dt*ns_dt}
+ v(xbias.ib1c)={0.2293-0.0166*ns_dv+8.6263e-04*ns_dt+1.661e-06*ns_dt*ns_dt}
+ v(xbias.ib2c)={0.2290-0.0148*ns_dv+8.6241e-04*ns_dt+1.662e-06*ns_dt*ns_dt}
+ v(xbias.n1)={0.5800-0.0409*ns_dv-3.5842e-04*ns_dt+1.066e-06*ns_dt*ns_dt}
+ v(xbias.n2c)={0.2813-0.0097*ns_dv+1.0194e-03*ns_dt+1.802e-06*ns_dt*ns_dt}
+ v(xbias.ncas)={0.8970-0.0736*ns_dv+7.3864e-04*ns_dt+3.023e-06*ns_dt*ns_dt}
+ v(xbias.nd)={0.6136-0.0422*ns_dv-3.5039e-04*ns_dt+1.071e-06*ns_dt*ns_dt}
+ v(xbias.ng)={0.5455-0.0784*ns_dv-5.0143e-04*ns_dt+8.217e-07*ns_dt*ns_dt}
+ v(xbias.nr)={0.0751+0.0032*ns_dv+2.4446e-04*ns_dt+2.042e-07*ns_dt*ns_dt}
+ v(xbias.pb)={0.6176+0.9784*ns_dv+7.9228e-04*ns_dt-1.147e-06*ns_dt*ns_dt}
+ v(xbias.si)={0.4928+0.3879*ns_dv+2.2041e-04*ns_dt-2.378e-07*ns_dt*ns_dt}
+ v(xbias.so)={0.9083+0.0789*ns_dv-1.0841e-03*ns_dt+6.979e-07*ns_dt*ns_dt}
+ v(xbias.su)={0.0014+0.0031*ns_dv-5.6626e-06*ns_dt+1.677e-08*ns_dt*ns_dt}
+ v(xbias.sum)={1.5779+0.7451*ns_dv-2.9535e-04*ns_dt+2.367e-08*ns_dt*ns_dt}
+ v(xbias.vr)={1.1817+0.8438*ns_dv-1.8407e-03*ns_dt+1.358e-06*ns_dt*ns_dt}
+ v(cm1)={0.6589-0.0142*ns_dv+1.8382e-04*ns_dt+2.427e-06*ns_dt*ns_dt}
+ v(cm2)={0.5986-0.0429*ns_dv-2.8209e-04*ns_dt+1.471e-06*ns_dt*ns_dt}
+ v(inn1)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(inn2)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(inp1)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(inp2)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(outn1)={0.9109+0.0355*ns_dv-7.1806e-04*ns_dt+1.652e-06*ns_dt*ns_dt}
+ v(outn2)={0.8800+0.0147*ns_dv-1.0635e-03*ns_dt+9.071e-07*ns_dt*ns_dt}
+ v(outp1)={0.9109+0.0355*ns_dv-7.1806e-04*ns_dt+1.652e-06*ns_dt*ns_dt}
+ v(outp2)={0.8800+0.0147*ns_dv-1.0635e-03*ns_dt+9.071e-07*ns_dt*ns_dt}
+ v(x1.acn)={0.6588-0.0142*ns_dv+1.7682e-04*ns_dt+2.327e-06*ns_dt*ns_dt}
+ v(x1.acp)={0.6588-0.0142*ns_dv+1.7682e-04*ns_dt+2.327e-06*ns_dt*ns_dt}
+ v(x1.aon)={0.9109+0.0355*ns_dv-7.1806e-04*ns_dt+1.652e-06*ns_dt*ns_dt}
+ v(x1.aop)={0.9109+0.0355*ns_dv-7.1806e-04*ns_dt+1.652e-06*ns_dt*ns_dt}
+ v(x1.bcn)={0.6508-0.0201*ns_dv-3.0328e-05*ns_dt+1.609e-06*ns_dt*ns_dt}
+ v(x1.bcp)={0.6508-0.0201*ns_dv-3.0328e-05*ns_dt+1.609e-06*ns_dt*ns_dt}
+ v(x1.bn)={0.6508-0.0201*ns_dv-3.0327e-05*ns_dt+1.609e-06*ns_dt*ns_dt}
+ v(x1.bnc)={0.8904-0.0701*ns_dv+1.0346e-03*ns_dt+3.886e-06*ns_dt*ns_dt}
+ v(x1.bon)={0.9029+0.0296*ns_dv-9.3221e-04*ns_dt+8.338e-07*ns_dt*ns_dt}
+ v(x1.bop)={0.9029+0.0296*ns_dv-9.3221e-04*ns_dt+8.338e-07*ns_dt*ns_dt}
+ v(x1.bpc)={0.3382+0.8317*ns_dv-1.0249e-03*ns_dt-1.570e-06*ns_dt*ns_dt}
+ v(x1.cmc)={0.6588-0.0142*ns_dv+1.7682e-04*ns_dt+2.327e-06*ns_dt*ns_dt}
+ v(x1.fn)={0.2289-0.0187*ns_dv+1.0705e-03*ns_dt+2.370e-06*ns_dt*ns_dt}
+ v(x1.fp)={0.2289-0.0187*ns_dv+1.0705e-03*ns_dt+2.370e-06*ns_dt*ns_dt}
+ v(x1.gn)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(x1.gp)={0.5030+0.4142*ns_dv+1.0667e-04*ns_dt-3.887e-07*ns_dt*ns_dt}
+ v(x1.sn)={1.5475+0.8648*ns_dv-1.5316e-03*ns_dt-1.856e-07*ns_dt*ns_dt}
+ v(x1.sp)={1.5475+0.8648*ns_dv-1.5316e-03*ns_dt-1.856e-07*ns_dt*ns_dt}
+ v(x1.tail)={0.9261+0.0072*ns_dv-1.4168e-03*ns_dt+1.005e-06*ns_dt*ns_dt}
+ v(x1.xn)={0.9109+0.0355*ns_dv-7.1806e-04*ns_dt+1.652e-06*ns_dt*ns_dt}
+ v(x1.xp)={0.9109+0.0355*ns_dv-7.1806e-04*ns_dt+1.652e-06*ns_dt*ns_dt}
+ v(x2.acn)={0.5986-0.0429*ns_dv-2.8623e-04*ns_dt+1.411e-06*ns_dt*ns_dt}
+ v(x2.acp)={0.5986-0.0429*ns_dv-2.8623e-04*ns_dt+1.411e-06*ns_dt*ns_dt}
+ v(x2.aon)={0.8800+0.0147*ns_dv-1.0635e-03*ns_dt+9.071e-07*ns_dt*ns_dt}
+ v(x2.aop)={0.8800+0.0147*ns_dv-1.0635e-03*ns_dt+9.071e-07*ns_dt*ns_dt}
+ v(x2.bcn)={0.6215-0.0280*ns_dv-1.5084e-04*ns_dt+1.397e-06*ns_dt*ns_dt}
+ v(x2.bcp)={0.6215-0.0280*ns_dv-1.5084e-04*ns_dt+1.397e-06*ns_dt*ns_dt}
+ v(x2.bn)={0.6215-0.0280*ns_dv-1.5084e-04*ns_dt+1.397e-06*ns_dt*ns_dt}
+ v(x2.bnc)={0.9836-0.0580*ns_dv+1.3874e-03*ns_dt+4.573e-06*ns_dt*ns_dt}
+ v(x2.bon)={0.9029+0.0296*ns_dv-9.3221e-04*ns_dt+8.338e-07*ns_dt*ns_dt}
+ v(x2.bop)={0.9029+0.0296*ns_dv-9.3221e-04*ns_dt+8.338e-07*ns_dt*ns_dt}
+ v(x2.bpc)={0.3770+0.8775*ns_dv-1.0699e-03*ns_dt-2.091e-06*ns_dt*ns_dt}
+ v(x2.cmc)={0.5986-0.0429*ns_dv-2.8623e-04*ns_dt+1.411e-06*ns_dt*ns_dt}
+ v(x2.fn)={0.2895+0.0005*ns_dv+1.3753e-03*ns_dt+2.709e-06*ns_dt*ns_dt}
+ v(x2.fp)={0.2895+0.0005*ns_dv+1.3753e-03*ns_dt+2.709e-06*ns_dt*ns_dt}
+ v(x2.sn)={1.4932+0.8749*ns_dv-1.8161e-03*ns_dt-8.248e-07*ns_dt*ns_dt}
+ v(x2.sp)={1.4932+0.8749*ns_dv-1.8161e-03*ns_dt-8.248e-07*ns_dt*ns_dt}
+ v(x2.tail)={1.0482+0.1545*ns_dv-1.2382e-03*ns_dt+7.865e-07*ns_dt*ns_dt}
