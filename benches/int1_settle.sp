int1_settle
* ------------------------------------------------------------------------------
* int1_settle.sp
* First integrator settling from off, full-scale steps
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice
.include ../cells/int1_sc.spice

* ---------------------------------------------------------------- supplies and references
* Each copy has its own source resistors and IBIAS. Shared ones let the switching of
* one copy kick the references of the other just before it is read.
vsup   vdd    0      {vdd}
vcm0   vcm0   0      0.5
vrefp0 vrefp0 0      0.8
vrefn0 vrefn0 0      0.2

rcmn   vcm0   vcmn   100
rrefpn vrefp0 vrefpn 100
rrefnn vrefn0 vrefnn 100
ibiasn vdd    ibiasn 1u
rbiasn vdd    ibiasn 100meg

rcmr   vcm0   vcmr   100
rrefpr vrefp0 vrefpr 100
rrefnr vrefn0 vrefnr 100
ibiasr vdd    ibiasr 1u
rbiasr vdd    ibiasr 100meg

* ---------------------------------------------------------------- phases, inputs and bit
* One frame per step: reset with every phase low, then P1 samples the input and P2
* integrates it against the DAC. Steps of input minus DAC, in frame order: +1.2,
* -1.2, +0.9, -0.9, +0.3, -0.3 V. The second copy runs the same frames with a P2
* ten times longer, which gives the reference for each step. Every source reaches
* the cells through 1 kohm with 2 ns edges.
.param tp2n=1.903125u  tp2r={10*tp2n}
.param tfn={tp2n + 2.528125u}  tfr={tp2r + 2.528125u}
.param tendn={tp2n + 2.452125u}  tendr={tp2r + 2.452125u}

.subckt frames p1 p1b p1d p1db p2 p2b p2d p2db rst rstb inp inn d db  tp2=1u
.param tf={tp2 + 2.528125u}
vp1   p1s   0  pulse(0 {vdd} 500n 2n 2n 1901.125n {tf})
vp1b  p1bs  0  pulse({vdd} 0 500n 2n 2n 1901.125n {tf})
vp1d  p1ds  0  pulse(0 {vdd} 500n 2n 2n 1926.125n {tf})
vp1db p1dbs 0  pulse({vdd} 0 500n 2n 2n 1926.125n {tf})
vp2   p2s   0  pulse(0 {vdd} 2453.125n 2n 2n {tp2 - 2n} {tf})
vp2b  p2bs  0  pulse({vdd} 0 2453.125n 2n 2n {tp2 - 2n} {tf})
vp2d  p2ds  0  pulse(0 {vdd} 2453.125n 2n 2n {tp2 + 23n} {tf})
vp2db p2dbs 0  pulse({vdd} 0 2453.125n 2n 2n {tp2 + 23n} {tf})
vrst  rsts  0  pulse(0 {vdd} 20n 2n 2n 428n {tf})
vrstb rstbs 0  pulse({vdd} 0 20n 2n 2n 428n {tf})
vinp  inps  0  pwl(0 0.8  {tf} 0.8  {tf+2n} 0.2  {2*tf} 0.2  {2*tf+2n} 0.65 {3*tf} 0.65
+                {3*tf+2n} 0.35 {5*tf} 0.35 {5*tf+2n} 0.65)
vinn  inns  0  pwl(0 0.2  {tf} 0.2  {tf+2n} 0.8  {2*tf} 0.8  {2*tf+2n} 0.35 {3*tf} 0.35
+                {3*tf+2n} 0.65 {5*tf} 0.65 {5*tf+2n} 0.35)
vd    ds    0  pulse(0 {vdd} {tf} 2n 2n {tf - 2n} {2*tf})
vdb   dbs   0  pulse({vdd} 0 {tf} 2n 2n {tf - 2n} {2*tf})
r1    p1s   p1    1k
r2    p1bs  p1b   1k
r3    p1ds  p1d   1k
r4    p1dbs p1db  1k
r5    p2s   p2    1k
r6    p2bs  p2b   1k
r7    p2ds  p2d   1k
r8    p2dbs p2db  1k
r9    rsts  rst   1k
r10   rstbs rstb  1k
r11   inps  inp   1k
r12   inns  inn   1k
r13   ds    d     1k
r14   dbs   db    1k
.ends frames

xfn    p1n p1bn p1dn p1dbn p2n p2bn p2dn p2dbn rstn rstbn inpn innn dn dbn  frames tp2={tp2n}
xfr    p1r p1br p1dr p1dbr p2r p2br p2dr p2dbr rstr rstbr inpr innr dr dbr  frames tp2={tp2r}

* ---------------------------------------------------------------- first integrator, normal P2
xbn    vdd    0      ibiasn vbnn   vcasnn vcaspn bias
xan    vdd    0      vgpn   vgnn   outpn  outnn  vcmn   p2dn   p2dbn  vbnn   vcasnn vcaspn svma1
xsn    vdd    0      inpn   innn   vrefpn vrefnn vcmn   vgpn   vgnn   outpn  outnn  dn     dbn
+      p1n    p1bn   p1dn   p1dbn  p2n    p2bn   p2dn   p2dbn  rstn   rstbn  int1_sc
xlpn   outpn  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1         $ Cs2 and Cff1
xlnn   outnn  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwpn   outpn  0      cparasitic    c=20f
xwnn   outnn  0      cparasitic    c=20f

* ---------------------------------------------------------------- first integrator, tenfold P2
xbr    vdd    0      ibiasr vbnr   vcasnr vcaspr bias
xar    vdd    0      vgpr   vgnr   outpr  outnr  vcmr   p2dr   p2dbr  vbnr   vcasnr vcaspr svma1
xsr    vdd    0      inpr   innr   vrefpr vrefnr vcmr   vgpr   vgnr   outpr  outnr  dr     dbr
+      p1r    p1br   p1dr   p1dbr  p2r    p2br   p2dr   p2dbr  rstr   rstbr  int1_sc
xlpr   outpr  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xlnr   outnr  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwpr   outpr  0      cparasitic    c=20f
xwnr   outnr  0      cparasitic    c=20f

* ---------------------------------------------------------------- analysis
* Differential output 1 ns before P2 falls in each frame
.tran 2n {6*tfr + 50n}
.meas tran end_p12 find par('v(outpn) - v(outnn)') at={0*tfn + tendn}
.meas tran end_m12 find par('v(outpn) - v(outnn)') at={1*tfn + tendn}
.meas tran end_p09 find par('v(outpn) - v(outnn)') at={2*tfn + tendn}
.meas tran end_m09 find par('v(outpn) - v(outnn)') at={3*tfn + tendn}
.meas tran end_p03 find par('v(outpn) - v(outnn)') at={4*tfn + tendn}
.meas tran end_m03 find par('v(outpn) - v(outnn)') at={5*tfn + tendn}
.meas tran ref_p12 find par('v(outpr) - v(outnr)') at={0*tfr + tendr}
.meas tran ref_m12 find par('v(outpr) - v(outnr)') at={1*tfr + tendr}
.meas tran ref_p09 find par('v(outpr) - v(outnr)') at={2*tfr + tendr}
.meas tran ref_m09 find par('v(outpr) - v(outnr)') at={3*tfr + tendr}
.meas tran ref_p03 find par('v(outpr) - v(outnr)') at={4*tfr + tendr}
.meas tran ref_m03 find par('v(outpr) - v(outnr)') at={5*tfr + tendr}

.end
