* SAR7 common mode of the SIG, REF and CMP_MID reference inputs at each compare
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUTS
* Conversion 0 is discarded. Then the far ends of the range, where the top
* plates swing widest, and mid-scale.
.func vdiff(x) {(x - 64)*2*vref/128}
.param x0=64.3 x1=3.6 x2=124.4 x3=63.7
vinp_src vinp_s 0 pwl(0 {vref/2 + vdiff(x0)/2} {tconv + 12n} {vref/2 + vdiff(x0)/2} {tconv + 13n} {vref/2 + vdiff(x1)/2}
+ {2*tconv + 12n} {vref/2 + vdiff(x1)/2} {2*tconv + 13n} {vref/2 + vdiff(x2)/2}
+ {3*tconv + 12n} {vref/2 + vdiff(x2)/2} {3*tconv + 13n} {vref/2 + vdiff(x3)/2})
vinn_src vinn_s 0 pwl(0 {vref/2 - vdiff(x0)/2} {tconv + 12n} {vref/2 - vdiff(x0)/2} {tconv + 13n} {vref/2 - vdiff(x1)/2}
+ {2*tconv + 12n} {vref/2 - vdiff(x1)/2} {2*tconv + 13n} {vref/2 - vdiff(x2)/2}
+ {3*tconv + 12n} {vref/2 - vdiff(x2)/2} {3*tconv + 13n} {vref/2 - vdiff(x3)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.save v(p0) v(xdut.clkc) v(vdd_pin) v(xdut.cmpp) v(xdut.cmpn) v(xdut.refp) v(xdut.refn) v(xdut.mid)
.tran 50p {4*tconv + 0.5n} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata common_mode.dat v(p0) v(xdut.clkc) v(vdd_pin) v(xdut.cmpp) v(xdut.cmpn) v(xdut.refp) v(xdut.refn) v(xdut.mid)
.endc
.end
