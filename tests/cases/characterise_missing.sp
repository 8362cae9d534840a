characterise_missing
.include characterise_absent.inc
.end
