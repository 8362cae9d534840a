* ------------------------------------------------------------------------------
* int1_steps.inc
* Phases, input steps and bit of the int1 settling frames
* ------------------------------------------------------------------------------

* Frames 0 to 5 start from reset: reset with every phase low, then P1 samples the
* input and P2 integrates it against the DAC. Steps of input minus DAC: +1.2, -1.2,
* +0.9, -0.9, +0.3, -0.3 V. Frames 6 to 13 come in pairs: a reset frame with a step
* of +-1.0 V leaves y1 at +-0.2 V, and the next frame steps from there without a
* reset (-1.2 and +1.2 V, then +0.3 V from +0.2 and -0.3 V from -0.2).
* tp2 is the P2 of the measured frames and tp2s that of the frames that set y1.
* Every source reaches the cells through 1 kohm with 2 ns edges.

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
