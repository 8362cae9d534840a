.include ../../cells/bias.spice
r1 1 0 1k
.end
