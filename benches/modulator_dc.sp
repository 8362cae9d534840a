modulator_dc: whole modulator, DC input, bitstream mean and supply current
* ------------------------------------------------------------------------------
* modulator_dc.sp
* Whole modulator from a supply ramp, DC input
* ------------------------------------------------------------------------------

.include ../cells/modulator.spice
.include ../cells/int1.spice

* cycles counts the decisions recorded after the first, 80 for the mean rows.
.param vin_fs=0.5 en_toggle=0 cycles=80

.include modulator_dc.inc

.end
