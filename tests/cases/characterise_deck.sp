characterise_deck
* test deck of the characterisation's deck preparation
.include ../../cells/bias.spice
.include characterise_body.inc
xa vdd 0 inp inn outp outn amp
xb vdd 0 inp inn outq outn amp2
xc vdd 0 inp inn
+ outr outn amp
.end
