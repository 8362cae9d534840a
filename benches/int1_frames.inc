* ------------------------------------------------------------------------------
* int1_frames.inc
* Supplies, step frames and step measures of the int1 settling benches
* ------------------------------------------------------------------------------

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
* Frames 0 to 5 start from reset: reset with every phase low, then P1 samples the
* input and P2 integrates it against the DAC. Steps of input minus DAC: +1.2, -1.2,
* +0.9, -0.9, +0.3, -0.3 V. Frames 6 to 13 come in pairs: a reset frame with a step
* of +-1.0 V leaves y1 at +-0.2 V, and the next frame steps from there without a
* reset (-1.2 and +1.2 V, then +0.3 V from +0.2 and -0.3 V from -0.2). The second
* copy runs the same frames with each measured P2 ten times longer, and the frames
* that set y1 unchanged, so both copies start every step from the same state.
* Every source reaches the cells through 1 kohm with 2 ns edges.
.param tp2n=1.903125u  tp2r={10*tp2n}
.param tfn={tp2n + 2.528125u}  tfr={tp2r + 2.528125u}
.param tendn={tp2n + 2.452125u}  tendr={tp2r + 2.452125u}

* Frame starts of the measured steps from +-0.2 V
.param tsn={7*tfn}  tpn={2*tfn}
.param tsr={6*tfr + tfn}  tpr={tfn + tfr}

.subckt frames p1 p1b p1d p1db p2 p2b p2d p2db rst rstb inp inn d db  tp2=1u  tp2s=1u
.param tf={tp2 + 2.528125u}  tfs={tp2s + 2.528125u}  tpair={tf + tfs}
.param s6={6*tf}  s7={s6 + tfs}  s8={s7 + tf}  s9={s8 + tfs}  s10={s9 + tf}
.param s11={s10 + tfs}  s12={s11 + tf}  s13={s12 + tfs}

* Each phase sums three pulse trains: the steps from reset, the frames that set y1
* and the steps from +-0.2 V.
vp1a  p1s   x1    pulse(0 {vdd} 500n 2n 2n 1901.125n {tf} 6)
vp1b  x1    x2    pulse(0 {vdd} {s6 + 500n} 2n 2n 1901.125n {tpair} 4)
vp1c  x2    0     pulse(0 {vdd} {s7 + 500n} 2n 2n 1901.125n {tpair} 4)
vp1da p1ds  x3    pulse(0 {vdd} 500n 2n 2n 1926.125n {tf} 6)
vp1db x3    x4    pulse(0 {vdd} {s6 + 500n} 2n 2n 1926.125n {tpair} 4)
vp1dc x4    0     pulse(0 {vdd} {s7 + 500n} 2n 2n 1926.125n {tpair} 4)
vp2a  p2s   x5    pulse(0 {vdd} 2453.125n 2n 2n {tp2 - 2n} {tf} 6)
vp2b  x5    x6    pulse(0 {vdd} {s6 + 2453.125n} 2n 2n {tp2s - 2n} {tpair} 4)
vp2c  x6    0     pulse(0 {vdd} {s7 + 2453.125n} 2n 2n {tp2 - 2n} {tpair} 4)
vp2da p2ds  x7    pulse(0 {vdd} 2453.125n 2n 2n {tp2 + 23n} {tf} 6)
vp2db x7    x8    pulse(0 {vdd} {s6 + 2453.125n} 2n 2n {tp2s + 23n} {tpair} 4)
vp2dc x8    0     pulse(0 {vdd} {s7 + 2453.125n} 2n 2n {tp2 + 23n} {tpair} 4)

* The reset overlaps P1, because the SVMA's small output switches need about
* 0.3 us per time constant to clear Ci1 at slow_hot.
vrsta rsts  x9    pulse(0 {vdd} 20n 2n 2n 2278n {tf} 6)
vrstb x9    0     pulse(0 {vdd} {s6 + 20n} 2n 2n 2278n {tpair} 4)

vinp  inps  0     pwl(0 0.8  {tf} 0.8  {tf+2n} 0.2  {2*tf} 0.2  {2*tf+2n} 0.65 {3*tf} 0.65
+                   {3*tf+2n} 0.35 {5*tf} 0.35 {5*tf+2n} 0.65 {s6} 0.65 {s6+2n} 0.7
+                   {s7} 0.7 {s7+2n} 0.2 {s8} 0.2 {s8+2n} 0.3 {s9} 0.3 {s9+2n} 0.8
+                   {s10} 0.8 {s10+2n} 0.7 {s11} 0.7 {s11+2n} 0.35 {s12} 0.35 {s12+2n} 0.3
+                   {s13} 0.3 {s13+2n} 0.65)
vd    ds    0     pwl(0 0  {tf} 0  {tf+2n} {vdd}  {2*tf} {vdd}  {2*tf+2n} 0  {3*tf} 0
+                   {3*tf+2n} {vdd}  {4*tf} {vdd}  {4*tf+2n} 0  {5*tf} 0  {5*tf+2n} {vdd}
+                   {s6} {vdd}  {s6+2n} 0  {s7} 0  {s7+2n} {vdd}  {s9} {vdd}  {s9+2n} 0
+                   {s12} 0  {s12+2n} {vdd})

* Complements
ep1b  p1bs  0     vol='{vdd} - v(p1s)'
ep1db p1dbs 0     vol='{vdd} - v(p1ds)'
ep2b  p2bs  0     vol='{vdd} - v(p2s)'
ep2db p2dbs 0     vol='{vdd} - v(p2ds)'
erstb rstbs 0     vol='{vdd} - v(rsts)'
einn  inns  0     vol='1 - v(inps)'
edb   dbs   0     vol='{vdd} - v(ds)'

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

xfn    p1n p1bn p1dn p1dbn p2n p2bn p2dn p2dbn rstn rstbn inpn innn dn dbn  frames tp2={tp2n} tp2s={tp2n}
xfr    p1r p1br p1dr p1dbr p2r p2br p2dr p2dbr rstr rstbr inpr innr dr dbr  frames tp2={tp2r} tp2s={tp2n}

* ---------------------------------------------------------------- analysis
* Differential output 1 ns before P2 falls in each measured frame
.tran 2n {10*tfr + 4*tfn + 50n}

.meas tran end_p12 find par('v(outpn) - v(outnn)') at={0*tfn + tendn}
.meas tran end_m12 find par('v(outpn) - v(outnn)') at={1*tfn + tendn}
.meas tran end_p09 find par('v(outpn) - v(outnn)') at={2*tfn + tendn}
.meas tran end_m09 find par('v(outpn) - v(outnn)') at={3*tfn + tendn}
.meas tran end_p03 find par('v(outpn) - v(outnn)') at={4*tfn + tendn}
.meas tran end_m03 find par('v(outpn) - v(outnn)') at={5*tfn + tendn}
.meas tran end_m12_from_p02 find par('v(outpn) - v(outnn)') at={tsn + 0*tpn + tendn}
.meas tran end_p12_from_m02 find par('v(outpn) - v(outnn)') at={tsn + 1*tpn + tendn}
.meas tran end_p03_from_p02 find par('v(outpn) - v(outnn)') at={tsn + 2*tpn + tendn}
.meas tran end_m03_from_m02 find par('v(outpn) - v(outnn)') at={tsn + 3*tpn + tendn}

.meas tran ref_p12 find par('v(outpr) - v(outnr)') at={0*tfr + tendr}
.meas tran ref_m12 find par('v(outpr) - v(outnr)') at={1*tfr + tendr}
.meas tran ref_p09 find par('v(outpr) - v(outnr)') at={2*tfr + tendr}
.meas tran ref_m09 find par('v(outpr) - v(outnr)') at={3*tfr + tendr}
.meas tran ref_p03 find par('v(outpr) - v(outnr)') at={4*tfr + tendr}
.meas tran ref_m03 find par('v(outpr) - v(outnr)') at={5*tfr + tendr}
.meas tran ref_m12_from_p02 find par('v(outpr) - v(outnr)') at={tsr + 0*tpr + tendr}
.meas tran ref_p12_from_m02 find par('v(outpr) - v(outnr)') at={tsr + 1*tpr + tendr}
.meas tran ref_p03_from_p02 find par('v(outpr) - v(outnr)') at={tsr + 2*tpr + tendr}
.meas tran ref_m03_from_m02 find par('v(outpr) - v(outnr)') at={tsr + 3*tpr + tendr}
