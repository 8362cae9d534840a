svma2_gain
* ------------------------------------------------------------------------------
* svma2_gain.sp
* SVMA2 open-loop DC gain over the output range
* ------------------------------------------------------------------------------

.include ../../cells/bias.spice
.include ../../cells/cmfb.spice
.include ../../cells/svma2.spice

* ---------------------------------------------------------------- amplifier and load
* vset of -0.6 to +0.6 V steps the differential output from -0.3 to +0.3 V.
.param wci=25.8u wcs=18.26u lri=6760u lrs=13520u vset_max=0.6
xa     vdd    0      inpa   inna   outpa  outna  vcm    hi     lo     vbna   vcasna vcaspa svma2
xb     vdd    0      vgpb   vgnb   outpb  outnb  vcm    onb1   onbb   vbnb   vcasnb vcaspb svma2

.include ../svma_gain.inc

.end
