svma1_loop
* ------------------------------------------------------------------------------
* svma1_loop.sp
* SVMA1 loop gain in its integrator, on state
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice
.include ../cells/int1_sc.spice
.include ../cells/int2_sc.spice
.include ../cells/ffsum.spice

* ---------------------------------------------------------------- amplifier and load
.param wci=81.65u wcs=36.5u lri=676u lrs=3380u
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma1
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma1

* ---------------------------------------------------------------- copy A's network
* int1_sc in the P2 state with D = 1: Cs1 between a virtual ground and VREFP or
* VREFN, Ci1 across the amplifier, the input and reset gates open.
vrefp  vrefp  0      0.8
vrefn  vrefn  0      0.2
xsca   vdd    0      vcm    vcm    vrefp  vrefn  vcm    vgpa   vgna   outpa  outna  hi     lo
+      lo     hi     lo     hi     hi     lo     hi     lo     lo     hi     int1_sc

* ---------------------------------------------------------------- next stage
* The P2 state, SVMA1 on: int2_sc samples y1 on Cs2 through its P2D gates with
* the top plate at VCM, and ffsum samples y1 on Cff1 through its P2D gates while
* the P2 reset holds the sum at VCM. SVMA2 is off, so its nodes sit at VCM. The
* comparator on the reset sum is left out; it moves the margin by less than
* 0.001 deg. Phase order: P1 P1B P1D P1DB P2 P2B P2D P2DB (RST RSTB).
xn2a   vdd    0      outpa  outna  vcm    vcm    vcm    vcm    vcm
+      lo     hi     lo     hi     hi     lo     hi     lo     lo     hi     int2_sc
xfsa   vdd    0      vcm    vcm    outpa  outna  vcm    vcm    vcm    sumpa  sumna
+      lo     hi     lo     hi     hi     lo     hi     lo     ffsum
xwpa   outpa  0      cparasitic    c=15f                    $ y1 wire of the top level
xwna   outna  0      cparasitic    c=15f

xn2b   vdd    0      outpb  outnb  vcm    vcm    vcm    vcm    vcm
+      lo     hi     lo     hi     hi     lo     hi     lo     lo     hi     int2_sc
xfsb   vdd    0      vcm    vcm    outpb  outnb  vcm    vcm    vcm    sumpb  sumnb
+      lo     hi     lo     hi     hi     lo     hi     lo     ffsum
xwpb   outpb  0      cparasitic    c=15f
xwnb   outnb  0      cparasitic    c=15f

.include svma_loop.inc

.end
