modulator_dc: whole modulator, DC input, bitstream mean and supply current
* ------------------------------------------------------------------------------
* modulator_dc.sp
* Whole modulator from a supply ramp, DC input
* ------------------------------------------------------------------------------

.include ../cells/modulator.spice
.include ../cells/int1.spice

.param vin_fs=0.5 en_toggle=0

.include modulator_dc.inc

.end
