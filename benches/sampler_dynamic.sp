* SAR7 sampled residue against a moving input, whole converter
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* -0.5 dBFS sine in bin 480 of 1024 (14.06 MHz), or bin 32 for the slow reference.
* Bin 480 moves the phase by 168.75 degrees a conversion, so the 16 kept samples
* land on 16 different points of an 11.25 degree grid. The phase puts the first
* kept sample (conversion 1) on the negative peak, and then both bins visit
* the same 16 input levels.
.param bin=480
.param famp={0.944*vref/2}
.param fin={bin/(1024*tconv)}
.param phase={-90 - 360*fin*(tconv + 7.33n)}
vinp_src vinp_s 0 sin({vref/2} {famp} {fin} 0 0 {phase})
vinn_src vinn_s 0 sin({vref/2} {-famp} {fin} 0 0 {phase})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* The run stops once the 17th residue has been read at its P1 compare.
.tran 50p {16*tconv + 10.5n} 0 50p
.save v(p0) v(xdut.clkc) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(xdut.cmpp) v(xdut.cmpn)
+ v(xdut.smp) v(xdut.topp) v(xdut.topn)
+ v(xdut.xdac.bp_b2u) v(xdut.xdac.bp_a3u) v(xdut.xdac.bn_b2u) v(xdut.xdac.bn_a3u)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sampling.dat v(p0) v(xdut.clkc) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(xdut.cmpp) v(xdut.cmpn) v(xdut.smp) v(xdut.topp) v(xdut.topn) v(xdut.xdac.bp_b2u) v(xdut.xdac.bp_a3u) v(xdut.xdac.bn_b2u) v(xdut.xdac.bn_a3u)
.endc
.end
