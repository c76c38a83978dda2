* two pairs with their signal ports swapped
vsup vdd 0 1.8
xone in out clk vdd 0 pair
xtwo out in clk vdd 0 pair size=2
.end
