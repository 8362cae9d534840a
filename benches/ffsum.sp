ffsum: signs and weights of the feedforward sum
* ------------------------------------------------------------------------------
* ffsum.sp
* Feedforward sum weights of u, y1 and y2 at the comparator
* ------------------------------------------------------------------------------

.include ../cells/ffsum.spice
.include ../cells/comparator.spice

.param vcm=0.5 tclk=3.90625u
.param du=0 dy1=0 dy2=0

* ---------------------------------------------------------------- supplies and references
vdd   vdd    0     {vdd}
vcmx  vcmx   0     {vcm}
rcm   vcmx   vcm   200

* ---------------------------------------------------------------- signals
* Each input is a differential 10 mV step, held from the start of the run.
vup   up     0     {vcm + du/2}
vun   un     0     {vcm - du/2}
vy1p  y1px   0     {vcm + dy1/2}
vy1n  y1nx   0     {vcm - dy1/2}
vy2p  y2px   0     {vcm + dy2/2}
vy2n  y2nx   0     {vcm - dy2/2}
rup   up     inp   1k
run   un     inn   1k
ry1p  y1px   y1p   1k
ry1n  y1nx   y1n   1k
ry2p  y2px   y2p   1k
ry2n  y2nx   y2n   1k

* ---------------------------------------------------------------- phases
* P1 high in the first half-cycle, P2 in the second, 25 ns delayed falls for
* P1D and P2D, 25 ns of non-overlap after each delayed fall.
vp1   p1x    0     pulse(0 {vdd} 50n  2n 2n {tclk/2-52n} {tclk})
vp1b  p1bx   0     pulse({vdd} 0 50n  2n 2n {tclk/2-52n} {tclk})
vp1d  p1dx   0     pulse(0 {vdd} 50n  2n 2n {tclk/2-27n} {tclk})
vp1db p1dbx  0     pulse({vdd} 0 50n  2n 2n {tclk/2-27n} {tclk})
vp2   p2x    0     pulse(0 {vdd} {tclk/2+50n} 2n 2n {tclk/2-52n} {tclk})
vp2b  p2bx   0     pulse({vdd} 0 {tclk/2+50n} 2n 2n {tclk/2-52n} {tclk})
vp2d  p2dx   0     pulse(0 {vdd} {tclk/2+50n} 2n 2n {tclk/2-27n} {tclk})
vp2db p2dbx  0     pulse({vdd} 0 {tclk/2+50n} 2n 2n {tclk/2-27n} {tclk})
vstb  stbx   0     pulse(0 {vdd} {tclk/2+5n}  2n 2n {tclk/2-60n} {tclk})
ven   enx    0     {vdd}
rp1   p1x    p1    200
rp1b  p1bx   p1b   200
rp1d  p1dx   p1d   200
rp1db p1dbx  p1db  200
rp2   p2x    p2    200
rp2b  p2bx   p2b   200
rp2d  p2dx   p2d   200
rp2db p2dbx  p2db  200
rstb  stbx   stb   200
ren   enx    en    200

* ---------------------------------------------------------------- device under test and its load
xsum  vdd 0 inp inn y1p y1n y2p y2n vcm sump sumn p1 p1b p1d p1db p2 p2b p2d p2db  ffsum
xcmp  vdd 0 sump sumn stb en q qb dout  comparator
cout  dout   0     50f

* ---------------------------------------------------------------- measures
.tran 1n {2*tclk + tclk/2}

.control
* The sum is read just before P1 of the third cycle falls.
let tread = 2*3.90625e-6 + 3.90625e-6/2 - 5e-9
run
let vd = v(sump) - v(sumn)
meas tran s0 find vd at=$&tread
alterparam du = 0.01
reset
run
let vd = v(sump) - v(sumn)
meas tran su find vd at=$&tread
alterparam du = 0
alterparam dy1 = 0.01
reset
run
let vd = v(sump) - v(sumn)
meas tran s1 find vd at=$&tread
alterparam dy1 = 0
alterparam dy2 = 0.01
reset
run
let vd = v(sump) - v(sumn)
meas tran s2 find vd at=$&tread
let weight_u = (tran2.su - tran1.s0)/0.01
let weight_y1 = (tran3.s1 - tran1.s0)/0.01
let weight_y2 = (s2 - tran1.s0)/0.01
let ratio_y1 = weight_y1/weight_u
let ratio_y2 = weight_y2/weight_u
let offset_mv = tran1.s0*1000
print weight_u weight_y1 weight_y2 ratio_y1 ratio_y2 offset_mv
quit
.endc

.end
