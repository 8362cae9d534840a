int1_settle
* ------------------------------------------------------------------------------
* int1_settle.sp
* First integrator settling from reset and from held states
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice
.include ../cells/int1_sc.spice

.include int1_frames.inc

* ---------------------------------------------------------------- first integrator, normal P2
xbn    vdd    0      ibiasn vbnn   vcasnn vcaspn bias
xan    vdd    0      vgpn   vgnn   aopn   aonn   vcmn   p2dn   p2dbn  vbnn   vcasnn vcaspn svma1
xsn    vdd    0      inpn   innn   vrefpn vrefnn vcmn   vgpn   vgnn   outpn  outnn  dn     dbn
+      p1n    p1bn   p1dn   p1dbn  p2n    p2bn   p2dn   p2dbn  rstn   rstbn  int1_sc
xlpn   outpn  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1         $ Cs2 and Cff1
xlnn   outnn  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwpn   outpn  0      cparasitic    c=20f
xwnn   outnn  0      cparasitic    c=20f
vsopn  aopn   outpn  0
vsonn  aonn   outnn  0

* ---------------------------------------------------------------- first integrator, tenfold P2
xbr    vdd    0      ibiasr vbnr   vcasnr vcaspr bias
xar    vdd    0      vgpr   vgnr   aopr   aonr   vcmr   p2dr   p2dbr  vbnr   vcasnr vcaspr svma1
xsr    vdd    0      inpr   innr   vrefpr vrefnr vcmr   vgpr   vgnr   outpr  outnr  dr     dbr
+      p1r    p1br   p1dr   p1dbr  p2r    p2br   p2dr   p2dbr  rstr   rstbr  int1_sc
xlpr   outpr  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xlnr   outnr  0      cap_cmim      w=25.8u   l=25.8u  mm_ok=1
xwpr   outpr  0      cparasitic    c=20f
xwnr   outnr  0      cparasitic    c=20f
vsopr  aopr   outpr  0
vsonr  aonr   outnr  0

* ---------------------------------------------------------------- wake-up
.save v(outpn) v(outnn) v(outpr) v(outnr) v(vgpn) v(vgnn) i(vsopn) i(vsonn)
* Wake-up of the -1.2 V step from +0.2 V: SVMA1's peak differential output current in
* the first 300 ns of P2, and the time from P2 rising until the virtual grounds are
* back within 20 mV of each other. Both skip the first 30 ns,
* where the P2 edge couples the virtual-ground jump onto the outputs through Ci1 and
* the current is that of the output node's own capacitance.
.param twake={tsn + 2454.125n}
.meas tran iout_peak_a max par('abs(i(vsopn) - i(vsonn)) / 2') from={twake + 30n} to={twake + 300n}
.meas tran iout_peak_ua param='1e6 * iout_peak_a'
.meas tran vg_jump_v max par('abs(v(vgpn) - v(vgnn))') from={twake} to={twake + 300n}
.meas tran t_slew when par('abs(v(vgpn) - v(vgnn))')=0.02 fall=1 td={twake + 30n}
.meas tran slew_ns param='1e9 * (t_slew - twake)'

.end
