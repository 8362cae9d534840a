svma1_gain
* ------------------------------------------------------------------------------
* svma1_gain.sp
* SVMA1 open-loop DC gain over the output range
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/cmfb.spice
.include ../cells/svma1.spice

* ---------------------------------------------------------------- amplifier and load
* vset of -1.5 to +1.5 V steps the differential output from -0.3 to +0.3 V.
.param wci=81.65u wcs=36.5u lri=676u lrs=3380u vset_max=1.5
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma1
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma1

.include svma_gain.inc

.end
