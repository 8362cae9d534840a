svma2_loop
* ------------------------------------------------------------------------------
* svma2_loop.sp
* SVMA2 loop gain in its integrator, on state
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma2.spice
.include ../cells/int2_sc.spice
.include ../cells/ffsum.spice
.include ../cells/comparator.spice

* ---------------------------------------------------------------- amplifier and load
.param wci=25.8u wcs=18.26u lri=6760u lrs=13520u
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma2
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma2

* ---------------------------------------------------------------- copy A's network
* int2_sc in the P1 state: Cs2 between a virtual ground and VCM through its P1
* and P1D gates, Ci2 across the amplifier, the y1 and reset gates open.
xsca   vdd    0      vcm    vcm    vcm    vgpa   vgna   outpa  outna
+      hi     lo     hi     lo     lo     hi     lo     hi     lo     hi     int2_sc

* ---------------------------------------------------------------- next stage
* The P1 state, SVMA2 on: ffsum takes y2 on Cff2 through its P1 gates into the
* sum node, which floats in P1 with Cff0 and Cff1 to VCM through their P1 gates
* and the comparator's inputs, in reset with STRB low. A 1 GOhm resistor gives
* the floating sum its DC. int2_sc brings its own output wire loads, and the top
* level's y2 run adds 10 fF. Phase order: P1 P1B P1D P1DB P2 P2B P2D P2DB.
xfsa   vdd    0      vcm    vcm    vcm    vcm    outpa  outna  vcm    sumpa  sumna
+      hi     lo     hi     lo     lo     hi     lo     hi     ffsum
xcpa   vdd    0      sumpa  sumna  lo     hi     qa     qba    douta  comparator
rspa   sumpa  vcm    1g
rsna   sumna  vcm    1g
xwpa   outpa  0      cparasitic    c=10f
xwna   outna  0      cparasitic    c=10f

* Copy B carries the wire loads alone. With ffsum on it as well, the operating
* point after the charge step was lost at ss MOS with bcs passives (1.08 V,
* -20 C); there the charge step read 6.4997 mV with it and 6.5016 mV without.
xwpb   outpb  0      cparasitic    c=35f                    $ int2_sc's 25 fF and the top level's 10 fF
xwnb   outnb  0      cparasitic    c=35f

.include svma_loop.inc

.end
