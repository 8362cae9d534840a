svma1_loop
* ------------------------------------------------------------------------------
* svma1_loop.sp
* SVMA1 loop gain in its integrator, on state
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice

* ---------------------------------------------------------------- amplifier and load
.param wci=81.65u wcs=36.5u lri=676u lrs=3380u
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma1
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma1

.include svma_loop.inc

.end
