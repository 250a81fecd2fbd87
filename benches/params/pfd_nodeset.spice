* Written by benches/model.py --write-nodeset from the pfd deck's operating point at tt; do not edit
.nodeset v(vddclk) = 2.5
.nodeset v(xref.sp) = 2.2
.nodeset v(xref.sn) = 2.5
.nodeset v(xref.in_p) = 2.19997
.nodeset v(xref.in_n) = 2.49997
.nodeset v(ref_p) = 1.40356
.nodeset v(xref.xd.xqp1.s1) = 9.98372e-10
.nodeset v(xref.xd.xqp1.t) = 1.5553
.nodeset v(xref.xd.xqp2.s1) = 9.98372e-10
.nodeset v(xref.xd.xqp2.t) = 1.5553
.nodeset v(xref.xd.xqp3.s1) = 9.98372e-10
.nodeset v(xref.xd.xqp3.t) = 1.5553
.nodeset v(xref.xd.xqp4.s1) = 9.98372e-10
.nodeset v(xref.xd.xqp4.t) = 1.5553
.nodeset v(ref_n) = 1.70305
.nodeset v(xref.xd.xqn1.s1) = 9.98318e-10
.nodeset v(xref.xd.xqn1.t) = 1.1335
.nodeset v(xref.xd.xqn2.s1) = 9.98318e-10
.nodeset v(xref.xd.xqn2.t) = 1.1335
.nodeset v(xref.xd.xqn3.s1) = 9.98318e-10
.nodeset v(xref.xd.xqn3.t) = 1.1335
.nodeset v(xref.xd.xqn4.s1) = 9.98318e-10
.nodeset v(xref.xd.xqn4.t) = 1.1335
.nodeset v(xfb.sp) = 2.2
.nodeset v(xfb.sn) = 2.5
.nodeset v(xfb.in_p) = 2.19997
.nodeset v(xfb.in_n) = 2.49997
.nodeset v(fb_p) = 1.40356
.nodeset v(xfb.xd.xqp1.s1) = 9.98372e-10
.nodeset v(xfb.xd.xqp1.t) = 1.5553
.nodeset v(xfb.xd.xqp2.s1) = 9.98372e-10
.nodeset v(xfb.xd.xqp2.t) = 1.5553
.nodeset v(xfb.xd.xqp3.s1) = 9.98372e-10
.nodeset v(xfb.xd.xqp3.t) = 1.5553
.nodeset v(xfb.xd.xqp4.s1) = 9.98372e-10
.nodeset v(xfb.xd.xqp4.t) = 1.5553
.nodeset v(fb_n) = 1.70305
.nodeset v(xfb.xd.xqn1.s1) = 9.98318e-10
.nodeset v(xfb.xd.xqn1.t) = 1.1335
.nodeset v(xfb.xd.xqn2.s1) = 9.98318e-10
.nodeset v(xfb.xd.xqn2.t) = 1.1335
.nodeset v(xfb.xd.xqn3.s1) = 9.98318e-10
.nodeset v(xfb.xd.xqn3.t) = 1.1335
.nodeset v(xfb.xd.xqn4.s1) = 9.98318e-10
.nodeset v(xfb.xd.xqn4.t) = 1.1335
.nodeset v(en) = 0
.nodeset v(vdd25) = 2.5
.nodeset v(vdd12) = 1.2
.nodeset v(ibias) = 0.835236
.nodeset v(xpfd.xup.topm) = 2.32811
.nodeset v(xpfd.xup.xrcmm.dt) = 0
.nodeset v(xpfd.xup.mp) = 2.28812
.nodeset v(xpfd.xup.xrmp.dt) = 0
.nodeset v(xpfd.xup.mn) = 2.02625
.nodeset v(xpfd.xup.xrmn.dt) = 0
.nodeset v(xpfd.xup.tm) = 0.932694
.nodeset v(xpfd.xup.xqckm1.s1) = 8.10321e-10
.nodeset v(xpfd.xup.xqckm1.t) = 0.625689
.nodeset v(xpfd.xup.xqckm2.s1) = 8.10321e-10
.nodeset v(xpfd.xup.xqckm2.t) = 0.625689
.nodeset v(xpfd.xup.xqckm3.s1) = 8.10321e-10
.nodeset v(xpfd.xup.xqckm3.t) = 0.625689
.nodeset v(xpfd.xup.xqckm4.s1) = 8.10321e-10
.nodeset v(xpfd.xup.xqckm4.t) = 0.625689
.nodeset v(xpfd.xup.hm) = 1.74566
.nodeset v(xpfd.xup.xqckh1.s1) = 6.99069e-10
.nodeset v(xpfd.xup.xqckh1.t) = 5.95421e-06
.nodeset v(xpfd.xup.xqckh2.s1) = 6.99069e-10
.nodeset v(xpfd.xup.xqckh2.t) = 5.95421e-06
.nodeset v(xpfd.xup.xqckh3.s1) = 6.99069e-10
.nodeset v(xpfd.xup.xqckh3.t) = 5.95421e-06
.nodeset v(xpfd.xup.xqckh4.s1) = 6.99069e-10
.nodeset v(xpfd.xup.xqckh4.t) = 5.95421e-06
.nodeset v(xpfd.xup.xqhmp.s1) = 8.11372e-10
.nodeset v(xpfd.xup.xqhmp.t) = 3.07248e-05
.nodeset v(xpfd.xup.xqhmn.s1) = 9.16051e-10
.nodeset v(xpfd.xup.xqhmn.t) = 3.13061e-09
.nodeset v(xpfd.rst) = 2.49882
.nodeset v(xpfd.xup.xqrm.s1) = 9.15524e-10
.nodeset v(xpfd.xup.xqrm.t) = 0.164616
.nodeset v(xpfd.xup.tops) = 2.3356
.nodeset v(xpfd.xup.xrcms.dt) = 0
.nodeset v(xpfd.upq_p) = 2.00863
.nodeset v(xpfd.xup.xrqp.dt) = 0
.nodeset v(xpfd.upq_n) = 2.33545
.nodeset v(xpfd.xup.xrqn.dt) = 0
.nodeset v(xpfd.xup.ts) = 1.74552
.nodeset v(xpfd.xup.tl) = 0.900333
.nodeset v(xpfd.xup.xqcks1.s1) = 6.99013e-10
.nodeset v(xpfd.xup.xqcks1.t) = 2.10206e-05
.nodeset v(xpfd.xup.xqcks2.s1) = 6.99013e-10
.nodeset v(xpfd.xup.xqcks2.t) = 2.10206e-05
.nodeset v(xpfd.xup.xqcks3.s1) = 6.99013e-10
.nodeset v(xpfd.xup.xqcks3.t) = 2.10206e-05
.nodeset v(xpfd.xup.xqcks4.s1) = 6.99013e-10
.nodeset v(xpfd.xup.xqcks4.t) = 2.10206e-05
.nodeset v(xpfd.xup.hs) = 1.64156
.nodeset v(xpfd.xup.xqckl1.s1) = 6.54425e-10
.nodeset v(xpfd.xup.xqckl1.t) = 1.26942
.nodeset v(xpfd.xup.xqckl2.s1) = 6.54425e-10
.nodeset v(xpfd.xup.xqckl2.t) = 1.26942
.nodeset v(xpfd.xup.xqckl3.s1) = 6.54425e-10
.nodeset v(xpfd.xup.xqckl3.t) = 1.26942
.nodeset v(xpfd.xup.xqckl4.s1) = 6.54425e-10
.nodeset v(xpfd.xup.xqckl4.t) = 1.26942
.nodeset v(xpfd.xup.xqtp.s1) = 9.34982e-10
.nodeset v(xpfd.xup.xqtp.t) = 6.48942e-05
.nodeset v(xpfd.xup.xqtn.s1) = 8.04257e-10
.nodeset v(xpfd.xup.xqtn.t) = 1.57677e-09
.nodeset v(xpfd.xup.xqrt.s1) = 1.15168e-09
.nodeset v(xpfd.xup.xqrt.t) = 0.0800133
.nodeset v(xpfd.xup.xqhsp.s1) = 9.34982e-10
.nodeset v(xpfd.xup.xqhsp.t) = 1.01111e-07
.nodeset v(xpfd.xup.xqhsn.s1) = 8.04959e-10
.nodeset v(xpfd.xup.xqhsn.t) = 0.0122148
.nodeset v(xpfd.xup.xqrh.s1) = 2.15165e-09
.nodeset v(xpfd.xup.xqrh.t) = 2.61448
.nodeset v(up_p) = 1.23153
.nodeset v(xpfd.xup.xqop1.s1) = 9.99559e-10
.nodeset v(xpfd.xup.xqop1.t) = 0.928505
.nodeset v(xpfd.xup.xqop2.s1) = 9.99559e-10
.nodeset v(xpfd.xup.xqop2.t) = 0.928505
.nodeset v(up_n) = 1.55721
.nodeset v(xpfd.xup.xqon1.s1) = 9.99495e-10
.nodeset v(xpfd.xup.xqon1.t) = 0.71139
.nodeset v(xpfd.xup.xqon2.s1) = 9.99495e-10
.nodeset v(xpfd.xup.xqon2.t) = 0.71139
.nodeset v(xpfd.xdn.topm) = 2.32811
.nodeset v(xpfd.xdn.xrcmm.dt) = 0
.nodeset v(xpfd.xdn.mp) = 2.28812
.nodeset v(xpfd.xdn.xrmp.dt) = 0
.nodeset v(xpfd.xdn.mn) = 2.02625
.nodeset v(xpfd.xdn.xrmn.dt) = 0
.nodeset v(xpfd.xdn.tm) = 0.932694
.nodeset v(xpfd.xdn.xqckm1.s1) = 8.10321e-10
.nodeset v(xpfd.xdn.xqckm1.t) = 0.625689
.nodeset v(xpfd.xdn.xqckm2.s1) = 8.10321e-10
.nodeset v(xpfd.xdn.xqckm2.t) = 0.625689
.nodeset v(xpfd.xdn.xqckm3.s1) = 8.10321e-10
.nodeset v(xpfd.xdn.xqckm3.t) = 0.625689
.nodeset v(xpfd.xdn.xqckm4.s1) = 8.10321e-10
.nodeset v(xpfd.xdn.xqckm4.t) = 0.625689
.nodeset v(xpfd.xdn.hm) = 1.74566
.nodeset v(xpfd.xdn.xqckh1.s1) = 6.99069e-10
.nodeset v(xpfd.xdn.xqckh1.t) = 5.95421e-06
.nodeset v(xpfd.xdn.xqckh2.s1) = 6.99069e-10
.nodeset v(xpfd.xdn.xqckh2.t) = 5.95421e-06
.nodeset v(xpfd.xdn.xqckh3.s1) = 6.99069e-10
.nodeset v(xpfd.xdn.xqckh3.t) = 5.95421e-06
.nodeset v(xpfd.xdn.xqckh4.s1) = 6.99069e-10
.nodeset v(xpfd.xdn.xqckh4.t) = 5.95421e-06
.nodeset v(xpfd.xdn.xqhmp.s1) = 8.11372e-10
.nodeset v(xpfd.xdn.xqhmp.t) = 3.07248e-05
.nodeset v(xpfd.xdn.xqhmn.s1) = 9.16051e-10
.nodeset v(xpfd.xdn.xqhmn.t) = 3.13061e-09
.nodeset v(xpfd.xdn.xqrm.s1) = 9.15524e-10
.nodeset v(xpfd.xdn.xqrm.t) = 0.164616
.nodeset v(xpfd.xdn.tops) = 2.3356
.nodeset v(xpfd.xdn.xrcms.dt) = 0
.nodeset v(xpfd.dnq_p) = 2.00864
.nodeset v(xpfd.xdn.xrqp.dt) = 0
.nodeset v(xpfd.dnq_n) = 2.33545
.nodeset v(xpfd.xdn.xrqn.dt) = 0
.nodeset v(xpfd.xdn.ts) = 1.74552
.nodeset v(xpfd.xdn.tl) = 0.900333
.nodeset v(xpfd.xdn.xqcks1.s1) = 6.99013e-10
.nodeset v(xpfd.xdn.xqcks1.t) = 2.10206e-05
.nodeset v(xpfd.xdn.xqcks2.s1) = 6.99013e-10
.nodeset v(xpfd.xdn.xqcks2.t) = 2.10206e-05
.nodeset v(xpfd.xdn.xqcks3.s1) = 6.99013e-10
.nodeset v(xpfd.xdn.xqcks3.t) = 2.10206e-05
.nodeset v(xpfd.xdn.xqcks4.s1) = 6.99013e-10
.nodeset v(xpfd.xdn.xqcks4.t) = 2.10206e-05
.nodeset v(xpfd.xdn.hs) = 1.64156
.nodeset v(xpfd.xdn.xqckl1.s1) = 6.54425e-10
.nodeset v(xpfd.xdn.xqckl1.t) = 1.26942
.nodeset v(xpfd.xdn.xqckl2.s1) = 6.54425e-10
.nodeset v(xpfd.xdn.xqckl2.t) = 1.26942
.nodeset v(xpfd.xdn.xqckl3.s1) = 6.54425e-10
.nodeset v(xpfd.xdn.xqckl3.t) = 1.26942
.nodeset v(xpfd.xdn.xqckl4.s1) = 6.54425e-10
.nodeset v(xpfd.xdn.xqckl4.t) = 1.26942
.nodeset v(xpfd.xdn.xqtp.s1) = 9.34982e-10
.nodeset v(xpfd.xdn.xqtp.t) = 6.48942e-05
.nodeset v(xpfd.xdn.xqtn.s1) = 8.04257e-10
.nodeset v(xpfd.xdn.xqtn.t) = 1.57677e-09
.nodeset v(xpfd.xdn.xqrt.s1) = 1.15168e-09
.nodeset v(xpfd.xdn.xqrt.t) = 0.0800134
.nodeset v(xpfd.xdn.xqhsp.s1) = 9.34982e-10
.nodeset v(xpfd.xdn.xqhsp.t) = 1.01111e-07
.nodeset v(xpfd.xdn.xqhsn.s1) = 8.04959e-10
.nodeset v(xpfd.xdn.xqhsn.t) = 0.012215
.nodeset v(xpfd.xdn.xqrh.s1) = 2.15165e-09
.nodeset v(xpfd.xdn.xqrh.t) = 2.61449
.nodeset v(dn_p) = 1.23153
.nodeset v(xpfd.xdn.xqop1.s1) = 9.99559e-10
.nodeset v(xpfd.xdn.xqop1.t) = 0.928505
.nodeset v(xpfd.xdn.xqop2.s1) = 9.99559e-10
.nodeset v(xpfd.xdn.xqop2.t) = 0.928505
.nodeset v(dn_n) = 1.55729
.nodeset v(xpfd.xdn.xqon1.s1) = 9.99498e-10
.nodeset v(xpfd.xdn.xqon1.t) = 0.70927
.nodeset v(xpfd.xdn.xqon2.s1) = 9.99498e-10
.nodeset v(xpfd.xdn.xqon2.t) = 0.70927
.nodeset v(xpfd.xand.xcbias.1) = 0.835236
.nodeset v(xpfd.vref) = 2.22664
.nodeset v(xpfd.xand.xrref.dt) = 0
.nodeset v(xpfd.xand.xcref.1) = 2.22664
.nodeset v(xpfd.xand.af) = 1.54388
.nodeset v(xpfd.xand.xqfa.s1) = 9.98731e-10
.nodeset v(xpfd.xand.xqfa.t) = 1.1448
.nodeset v(xpfd.xand.bf) = 1.54388
.nodeset v(xpfd.xand.xqfb.s1) = 9.98731e-10
.nodeset v(xpfd.xand.xqfb.t) = 1.1448
.nodeset v(xpfd.xand.rf) = 1.47418
.nodeset v(xpfd.xand.xqfr.s1) = 1.00029e-09
.nodeset v(xpfd.xand.xqfr.t) = 0.305582
.nodeset v(xpfd.dis) = 2.49986
.nodeset v(xpfd.xand.df) = 1.74625
.nodeset v(xpfd.xand.xqfd.s1) = 1.00026e-09
.nodeset v(xpfd.xand.xqfd.t) = 0.233214
.nodeset v(xpfd.xand.x) = 2.4989
.nodeset v(xpfd.xand.ge) = 0.911998
.nodeset v(xpfd.xand.xqa.s1) = 1.00036e-09
.nodeset v(xpfd.xand.xqa.t) = 0.00511534
.nodeset v(xpfd.xand.xqb.s1) = 1.00036e-09
.nodeset v(xpfd.xand.xqb.t) = 0.00511541
.nodeset v(xpfd.xand.y) = 2.19848
.nodeset v(xpfd.xand.xqref.s1) = 8.80195e-10
.nodeset v(xpfd.xand.xqref.t) = 0.00029729
.nodeset v(xpfd.xand.xqdis.s1) = 8.72649e-10
.nodeset v(xpfd.xand.xqdis.t) = 5.86927
.nodeset v(xpfd.xand.xrx.dt) = 0
.nodeset v(xpfd.xand.xry.dt) = 0
.nodeset v(xpfd.xand.rstb) = 2.10567
.nodeset v(xpfd.xand.de1) = 1.6414
.nodeset v(xpfd.xand.xqd1p.s1) = 8.71966e-10
.nodeset v(xpfd.xand.xqd1p.t) = 3.36162
.nodeset v(xpfd.xand.xqd1n.s1) = 1.00033e-09
.nodeset v(xpfd.xand.xqd1n.t) = 0.000163108
.nodeset v(xpfd.xand.xrd1p.dt) = 0
.nodeset v(xpfd.xand.xrd1n.dt) = 0
.nodeset v(xpfd.xret.eh) = 1.25
.nodeset v(xpfd.xret.xrdiva.dt) = 0
.nodeset v(xpfd.xret.xrdivb.dt) = 0
.nodeset v(xpfd.xret.d_n) = 2.5
.nodeset v(xpfd.xret.ie) = 1.47404
.nodeset v(xpfd.xret.xqip.s1) = 1.0008e-09
.nodeset v(xpfd.xret.xqip.t) = 1.31757e-10
.nodeset v(xpfd.xret.d_p) = 2.18879
.nodeset v(xpfd.xret.xqin.s1) = 8.75797e-10
.nodeset v(xpfd.xret.xqin.t) = 0.213003
.nodeset v(xpfd.xret.xrip.dt) = 0
.nodeset v(xpfd.xret.xrin.dt) = 0
.nodeset v(xpfd.xret.md) = 2.02877
.nodeset v(xpfd.xret.mt) = 0.932482
.nodeset v(xpfd.xret.xqcmd.s1) = 8.1231e-10
.nodeset v(xpfd.xret.xqcmd.t) = 8.10114e-06
.nodeset v(xpfd.xret.mh) = 1.7283
.nodeset v(xpfd.xret.xqcmh.s1) = 6.91122e-10
.nodeset v(xpfd.xret.xqcmh.t) = 0.455477
.nodeset v(xpfd.xret.m_n) = 2.49906
.nodeset v(xpfd.xret.xqdmp.s1) = 1.00043e-09
.nodeset v(xpfd.xret.xqdmp.t) = 1.06469e-10
.nodeset v(xpfd.xret.m_p) = 2.20181
.nodeset v(xpfd.xret.xqdmn.s1) = 8.81787e-10
.nodeset v(xpfd.xret.xqdmn.t) = 1.29473e-06
.nodeset v(xpfd.xret.xqhmp.s1) = 1.00043e-09
.nodeset v(xpfd.xret.xqhmp.t) = 6.23666e-06
.nodeset v(xpfd.xret.xqhmn.s1) = 8.80793e-10
.nodeset v(xpfd.xret.xqhmn.t) = 0.270884
.nodeset v(xpfd.xret.xrmp.dt) = 0
.nodeset v(xpfd.xret.xrmn.dt) = 0
.nodeset v(xpfd.xret.sd) = 1.71676
.nodeset v(xpfd.xret.st) = 0.921017
.nodeset v(xpfd.xret.xqcsd.s1) = 6.86008e-10
.nodeset v(xpfd.xret.xqcsd.t) = 0.682508
.nodeset v(xpfd.xret.sh) = 2.0172
.nodeset v(xpfd.xret.xqcsh.s1) = 8.07683e-10
.nodeset v(xpfd.xret.xqcsh.t) = 1.24912e-05
.nodeset v(xpfd.xret.xqdsp.s1) = 1.00075e-09
.nodeset v(xpfd.xret.xqdsp.t) = 9.79818e-06
.nodeset v(xpfd.en) = 2.20202
.nodeset v(xpfd.xret.xqdsn.s1) = 8.80386e-10
.nodeset v(xpfd.xret.xqdsn.t) = 0.415999
.nodeset v(xpfd.xret.xqhsp.s1) = 1.00075e-09
.nodeset v(xpfd.xret.xqhsp.t) = 1.53259e-10
.nodeset v(xpfd.xret.xqhsn.s1) = 8.81867e-10
.nodeset v(xpfd.xret.xqhsn.t) = 2.12404e-06
.nodeset v(xpfd.xret.xrsp.dt) = 0
.nodeset v(xpfd.xret.xrsn.dt) = 0
.nodeset v(xpfd.xretfb.eh) = 1.25
.nodeset v(xpfd.xretfb.xrdiva.dt) = 0
.nodeset v(xpfd.xretfb.xrdivb.dt) = 0
.nodeset v(xpfd.xretfb.d_n) = 2.5
.nodeset v(xpfd.xretfb.ie) = 1.47404
.nodeset v(xpfd.xretfb.xqip.s1) = 1.0008e-09
.nodeset v(xpfd.xretfb.xqip.t) = 1.31757e-10
.nodeset v(xpfd.xretfb.d_p) = 2.18879
.nodeset v(xpfd.xretfb.xqin.s1) = 8.75797e-10
.nodeset v(xpfd.xretfb.xqin.t) = 0.213003
.nodeset v(xpfd.xretfb.xrip.dt) = 0
.nodeset v(xpfd.xretfb.xrin.dt) = 0
.nodeset v(xpfd.xretfb.md) = 2.02877
.nodeset v(xpfd.xretfb.mt) = 0.932482
.nodeset v(xpfd.xretfb.xqcmd.s1) = 8.1231e-10
.nodeset v(xpfd.xretfb.xqcmd.t) = 8.10114e-06
.nodeset v(xpfd.xretfb.mh) = 1.7283
.nodeset v(xpfd.xretfb.xqcmh.s1) = 6.91122e-10
.nodeset v(xpfd.xretfb.xqcmh.t) = 0.455477
.nodeset v(xpfd.xretfb.m_n) = 2.49906
.nodeset v(xpfd.xretfb.xqdmp.s1) = 1.00043e-09
.nodeset v(xpfd.xretfb.xqdmp.t) = 1.06469e-10
.nodeset v(xpfd.xretfb.m_p) = 2.20181
.nodeset v(xpfd.xretfb.xqdmn.s1) = 8.81787e-10
.nodeset v(xpfd.xretfb.xqdmn.t) = 1.29473e-06
.nodeset v(xpfd.xretfb.xqhmp.s1) = 1.00043e-09
.nodeset v(xpfd.xretfb.xqhmp.t) = 6.23666e-06
.nodeset v(xpfd.xretfb.xqhmn.s1) = 8.80793e-10
.nodeset v(xpfd.xretfb.xqhmn.t) = 0.270884
.nodeset v(xpfd.xretfb.xrmp.dt) = 0
.nodeset v(xpfd.xretfb.xrmn.dt) = 0
.nodeset v(xpfd.xretfb.sd) = 1.71676
.nodeset v(xpfd.xretfb.st) = 0.921017
.nodeset v(xpfd.xretfb.xqcsd.s1) = 6.86008e-10
.nodeset v(xpfd.xretfb.xqcsd.t) = 0.682508
.nodeset v(xpfd.xretfb.sh) = 2.01734
.nodeset v(xpfd.xretfb.xqcsh.s1) = 8.07738e-10
.nodeset v(xpfd.xretfb.xqcsh.t) = 1.24928e-05
.nodeset v(xpfd.disfb) = 2.5
.nodeset v(xpfd.xretfb.xqdsp.s1) = 1.0008e-09
.nodeset v(xpfd.xretfb.xqdsp.t) = 9.7999e-06
.nodeset v(xpfd.enfb) = 2.20202
.nodeset v(xpfd.xretfb.xqdsn.s1) = 8.80386e-10
.nodeset v(xpfd.xretfb.xqdsn.t) = 0.415999
.nodeset v(xpfd.xretfb.xqhsp.s1) = 1.0008e-09
.nodeset v(xpfd.xretfb.xqhsp.t) = 1.52876e-10
.nodeset v(xpfd.xretfb.xqhsn.s1) = 8.81868e-10
.nodeset v(xpfd.xretfb.xqhsn.t) = 2.1225e-06
.nodeset v(xpfd.xretfb.xrsp.dt) = 0
.nodeset v(xpfd.xretfb.xrsn.dt) = 0
.nodeset v(ibc) = 1.05425
.nodeset v(icp_ref) = 1.34659
.nodeset v(vpre) = 1.8
.nodeset v(vfix) = 1.3
.nodeset v(vref0) = 0.9
.nodeset v(vref1) = 1.05
.nodeset v(vref2) = 1.55
.nodeset v(vref3) = 1.7
.nodeset v(trim_h0) = 2.5
.nodeset v(trim_h1) = 2.5
.nodeset v(trim_h2) = 2.5
.nodeset v(trim_h3) = 0
.nodeset v(fallback_h) = 0
.nodeset v(preset_h) = 0
.nodeset v(vctrl) = 1.3
.nodeset v(xcp.xcore.c0) = 2.00167
.nodeset v(xcp.xcore.gur) = 0.528811
.nodeset v(xcp.xcore.c1) = 1.98164
.nodeset v(xcp.xcore.nref) = 0.915841
.nodeset v(xcp.xcore.gdr) = 1.67494
.nodeset v(xcp.xcore.n1) = 0.539861
.nodeset v(xcp.xcore.cur) = 1.29707
.nodeset v(xcp.xcore.xrr.dt) = 0
.nodeset v(xcp.xcore.xqr1.s1) = 9.99916e-10
.nodeset v(xcp.xcore.xqr1.t) = 1.07308
.nodeset v(xcp.xcore.br2) = 2.49998
.nodeset v(xcp.xcore.er2) = 1.72881
.nodeset v(xcp.xcore.xqr2.s1) = 9.99779e-10
.nodeset v(xcp.xcore.xqr2.t) = 0.450747
.nodeset v(xcp.xcore.xrrb.dt) = 0
.nodeset v(xcp.xcore.xrr2.dt) = 0
.nodeset v(xcp.xcore.su) = 1.99911
.nodeset v(xcp.xcore.sd) = 0.544448
.nodeset v(xcp.xcore.trim_b0) = 3.1009e-10
.nodeset v(xcp.xcore.pg0) = 1.34659
.nodeset v(xcp.xcore.ng0) = 0.915841
.nodeset v(xcp.xcore.trim_b1) = 3.1009e-10
.nodeset v(xcp.xcore.pg1) = 1.34659
.nodeset v(xcp.xcore.ng1) = 0.915841
.nodeset v(xcp.xcore.trim_b2) = 3.1009e-10
.nodeset v(xcp.xcore.pg2) = 1.34659
.nodeset v(xcp.xcore.ng2) = 0.915841
.nodeset v(xcp.xcore.trim_b3) = 2.5
.nodeset v(xcp.xcore.pg3) = 2.5
.nodeset v(xcp.xcore.ng3) = 6.7133e-11
.nodeset v(xcp.xcore.gu_v) = 1.66838
.nodeset v(xcp.dump) = 1.30125
.nodeset v(xcp.xcore.gu_d) = 0.528291
.nodeset v(xcp.xcore.gd_v) = 0.781761
.nodeset v(xcp.xcore.gd_d) = 1.66822
.nodeset v(xcp.xcore.cu_v) = 2.49921
.nodeset v(xcp.xcore.tu) = 0.697566
.nodeset v(xcp.xcore.xqu1.s1) = 1.00049e-09
.nodeset v(xcp.xcore.xqu1.t) = 0.000144386
.nodeset v(xcp.xcore.cu_d) = 1.34986
.nodeset v(xcp.xcore.xqu2.s1) = 5.27254e-10
.nodeset v(xcp.xcore.xqu2.t) = 5.05968
.nodeset v(xcp.xcore.xru1.dt) = 0
.nodeset v(xcp.xcore.xru2.dt) = 0
.nodeset v(xcp.xcore.xqu3.s1) = 9.93916e-10
.nodeset v(xcp.xcore.xqu3.t) = 3.30386
.nodeset v(xcp.xcore.xqu4.s1) = 9.95539e-10
.nodeset v(xcp.xcore.xqu4.t) = 6.72571
.nodeset v(xcp.xcore.puv) = 1.05425
.nodeset v(xcp.xcore.pud) = 1.05425
.nodeset v(xcp.xcore.xru3.dt) = 0
.nodeset v(xcp.xcore.xru4.dt) = 0
.nodeset v(xcp.xcore.xcu1.1) = 1.34986
.nodeset v(xcp.xcore.xcu2.1) = 2.49921
.nodeset v(xcp.xcore.cd_v) = 1.60583
.nodeset v(xcp.xcore.td) = 0.717944
.nodeset v(xcp.xcore.xqd1.s1) = 6.34547e-10
.nodeset v(xcp.xcore.xqd1.t) = 4.43313
.nodeset v(xcp.xcore.cd_d) = 2.49906
.nodeset v(xcp.xcore.xqd2.s1) = 1.00043e-09
.nodeset v(xcp.xcore.xqd2.t) = 6.60936e-05
.nodeset v(xcp.xcore.xrd1.dt) = 0
.nodeset v(xcp.xcore.xrd2.dt) = 0
.nodeset v(xcp.xcore.xqd3.s1) = 9.95123e-10
.nodeset v(xcp.xcore.xqd3.t) = 6.14206
.nodeset v(xcp.xcore.xqd4.s1) = 9.93916e-10
.nodeset v(xcp.xcore.xqd4.t) = 3.30441
.nodeset v(xcp.xcore.pdv) = 1.05425
.nodeset v(xcp.xcore.pdd) = 1.05425
.nodeset v(xcp.xcore.xrd3.dt) = 0
.nodeset v(xcp.xcore.xrd4.dt) = 0
.nodeset v(xcp.xcore.xcd1.1) = 2.49906
.nodeset v(xcp.xcore.xcd2.1) = 1.60583
.nodeset v(xcp.xcore.fb_b) = 2.5
.nodeset v(xcp.xcore.xcd.1) = 1.30125
.nodeset v(xcp.xamp.fb_b) = 2.5
.nodeset v(xcp.xamp.nb) = 1.05425
.nodeset v(xcp.xamp.x) = 1.57662
.nodeset v(xcp.xamp.a) = 1.4512
.nodeset v(xcp.xamp.ta) = 0.485284
.nodeset v(xcp.xamp.sfd) = 2.46292
.nodeset v(xcp.xamp.y) = 0.517994
.nodeset v(xcp.xamp.xc) = 1.57662
.nodeset v(xcp.xamp.xrz.dt) = 0
.nodeset v(xcp.xamp.xcc.1) = 1.57662
.nodeset v(xcp.xwindow.a0) = 1.24803
.nodeset v(xcp.xwindow.t0) = 0.432861
.nodeset v(xcp.xwindow.b0) = 2.49999
.nodeset v(xcp.xwindow.m0) = 0.0711223
.nodeset v(xcp.xwindow.o0) = 2.5
.nodeset v(xcp.xwindow.ob0) = 3.1009e-10
.nodeset v(vc0) = 1.2
.nodeset v(xcp.xwindow.a1) = 1.24995
.nodeset v(xcp.xwindow.t1) = 0.433314
.nodeset v(xcp.xwindow.b1) = 2.49895
.nodeset v(xcp.xwindow.m1) = 0.0714941
.nodeset v(xcp.xwindow.o1) = 2.5
.nodeset v(xcp.xwindow.ob1) = 3.1009e-10
.nodeset v(vc1) = 1.2
.nodeset v(xcp.xwindow.a2) = 2.49886
.nodeset v(xcp.xwindow.t2) = 0.630484
.nodeset v(xcp.xwindow.b2) = 1.23542
.nodeset v(xcp.xwindow.m2) = 1.04337
.nodeset v(xcp.xwindow.o2) = 8.01085e-10
.nodeset v(xcp.xwindow.ob2) = 2.5
.nodeset v(vc2) = 2.02232e-11
.nodeset v(xcp.xwindow.a3) = 2.49999
.nodeset v(xcp.xwindow.t3) = 0.749994
.nodeset v(xcp.xwindow.b3) = 1.22826
.nodeset v(xcp.xwindow.m3) = 1.04845
.nodeset v(xcp.xwindow.o3) = 7.83178e-10
.nodeset v(xcp.xwindow.ob3) = 2.5
.nodeset v(vc3) = 2.02233e-11
.nodeset v(xcp.xpreset.pb) = 2.5
.nodeset v(xcp.xcloop.1) = 1.3
