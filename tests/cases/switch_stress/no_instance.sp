* no pair here
vsup vdd 0 1.8
.end
