* The cells of bench modulator_dc
.subckt clkgen a b
.ends
