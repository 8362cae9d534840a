int1_settle_top
* ------------------------------------------------------------------------------
* int1_settle_top.sp
* Drawn first integrator settling from reset and from held states
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice
.include ../cells/int1_sc.spice
.include ../cells/int1.spice

.include int1_frames.inc

* ---------------------------------------------------------------- first integrator, normal P2
xbn    vdd    0      ibiasn vbnn   vcasnn vcaspn bias
xin    vdd    0      inpn   innn   vrefpn vrefnn vcmn   outpn  outnn  dn     dbn
+      p1n    p1bn   p1dn   p1dbn  p2n    p2bn   p2dn   p2dbn  rstn   rstbn
+      vbnn   vcasnn vcaspn int1
xlpn   outpn  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1         $ Cs2 and Cff1
xlnn   outnn  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwpn   outpn  0      cparasitic    c=20f
xwnn   outnn  0      cparasitic    c=20f

* ---------------------------------------------------------------- first integrator, tenfold P2
xbr    vdd    0      ibiasr vbnr   vcasnr vcaspr bias
xir    vdd    0      inpr   innr   vrefpr vrefnr vcmr   outpr  outnr  dr     dbr
+      p1r    p1br   p1dr   p1dbr  p2r    p2br   p2dr   p2dbr  rstr   rstbr
+      vbnr   vcasnr vcaspr int1
xlpr   outpr  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xlnr   outnr  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwpr   outpr  0      cparasitic    c=20f
xwnr   outnr  0      cparasitic    c=20f

.save v(outpn) v(outnn) v(outpr) v(outnr)

.end
