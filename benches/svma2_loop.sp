svma2_loop
* ------------------------------------------------------------------------------
* svma2_loop.sp
* SVMA2 loop gain in its integrator, on state
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma2.spice

* ---------------------------------------------------------------- amplifier and load
.param wci=25.8u wcs=18.26u lri=6760u lrs=13520u
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma2
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma2

.include svma_loop.inc

.end
