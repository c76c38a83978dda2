* SAR7 sampled gain and REF-DAC ratio against the SIG-DAC unit
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* x = 44 in conversion 1 and x = 84 in conversion 2 keep the buses within
* 0.2 V of VCM, where the comparator gates on them are nearly linear.
.param xlow=44 xhigh=84
.func vdiff(x) {(x - 64)*vref/64}
vinp_src vinp_s 0 pwl(0 {vref/2 + vdiff(xlow)/2} {tconv+12n} {vref/2 + vdiff(xlow)/2} {tconv+13n} {vref/2 + vdiff(xhigh)/2})
vinn_src vinn_s 0 pwl(0 {vref/2 - vdiff(xlow)/2} {tconv+12n} {vref/2 - vdiff(xlow)/2} {tconv+13n} {vref/2 - vdiff(xhigh)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.tran 50p {3*tconv} 0 50p

* RESIDUES
* at the CLKC edges of P2 and P3 of conversions 1 and 2, where the comparators
* take them. At ss_cold the residue is still moving at P1, so the sampled
* value is read after the cycle-1 move.
.meas tran low_p2_a find v(xdut.cmpp) when v(xdut.clkc)={vdd/2} rise=6
.meas tran low_p2_b find v(xdut.cmpn) when v(xdut.clkc)={vdd/2} rise=6
.meas tran low_p3_a find v(xdut.cmpp) when v(xdut.clkc)={vdd/2} rise=7
.meas tran low_p3_b find v(xdut.cmpn) when v(xdut.clkc)={vdd/2} rise=7
.meas tran high_p2_a find v(xdut.cmpp) when v(xdut.clkc)={vdd/2} rise=10
.meas tran high_p2_b find v(xdut.cmpn) when v(xdut.clkc)={vdd/2} rise=10
.meas tran high_p3_a find v(xdut.cmpp) when v(xdut.clkc)={vdd/2} rise=11
.meas tran high_p3_b find v(xdut.cmpn) when v(xdut.clkc)={vdd/2} rise=11
.meas tran low_p2 param='low_p2_a - low_p2_b'
.meas tran low_p3 param='low_p3_a - low_p3_b'
.meas tran high_p2 param='high_p2_a - high_p2_b'
.meas tran high_p3 param='high_p3_a - high_p3_b'

* REF-DAC LEVELS
* at each CLKC edge of conversion 1, where the comparators take them
.meas tran ref_p1_a find v(xdut.refp) when v(xdut.clkc)={vdd/2} rise=5
.meas tran ref_p1_b find v(xdut.refn) when v(xdut.clkc)={vdd/2} rise=5
.meas tran ref_p2_a find v(xdut.refp) when v(xdut.clkc)={vdd/2} rise=6
.meas tran ref_p2_b find v(xdut.refn) when v(xdut.clkc)={vdd/2} rise=6
.meas tran ref_p3_a find v(xdut.refp) when v(xdut.clkc)={vdd/2} rise=7
.meas tran ref_p3_b find v(xdut.refn) when v(xdut.clkc)={vdd/2} rise=7
.meas tran ref_p4_a find v(xdut.refp) when v(xdut.clkc)={vdd/2} rise=8
.meas tran ref_p4_b find v(xdut.refn) when v(xdut.clkc)={vdd/2} rise=8
.meas tran ref_p1 param='ref_p1_a - ref_p1_b'
.meas tran ref_p2 param='ref_p2_a - ref_p2_b'
.meas tran ref_p3 param='ref_p3_a - ref_p3_b'
.meas tran ref_p4 param='ref_p4_a - ref_p4_b'

* DECISIONS
* Residues -20, -4, +2 LSB in conversion 1 and +20, +4, -2 in conversion 2, so
* cycles 1 and 2 take their small moves, 16 units toward zero and then 6.
.meas tran low_up1 find v(q2) at={2*tconv-0.3n}
.meas tran low_down1 find v(q1) at={2*tconv-0.3n}
.meas tran low_up2 find v(q6) at={2*tconv-0.3n}
.meas tran low_down2 find v(q5) at={2*tconv-0.3n}
.meas tran high_up1 find v(q2) at={3*tconv-0.3n}
.meas tran high_down1 find v(q1) at={3*tconv-0.3n}
.meas tran high_up2 find v(q6) at={3*tconv-0.3n}
.meas tran high_down2 find v(q5) at={3*tconv-0.3n}
.meas tran small_moves_ok param='(low_up1 > vdd/2) && (low_down1 < vdd/2) && (low_up2 > vdd/2) && (low_down2 < vdd/2) && (high_up1 < vdd/2) && (high_down1 > vdd/2) && (high_up2 < vdd/2) && (high_down2 > vdd/2)'

* FIGURES
* The unit comes from the two 6-unit moves of cycle 2, which cancels any
* common offset. The sampled span, less the two 16-unit moves, gives the gain.
.meas tran unit_mv param='1000*((low_p3 - low_p2) - (high_p3 - high_p2))/12'
.meas tran gain_error_pct param='100*(((high_p2 - low_p2)/(unit_mv/1000) + 32)/(xhigh - xlow) - 1)'
.meas tran ref_ratio_p1_pct param='100*(ref_p1/(32*unit_mv/1000) - 1)'
.meas tran ref_ratio_p2_pct param='100*(ref_p2/(12*unit_mv/1000) - 1)'
.meas tran ref_ratio_p3_pct param='100*(ref_p3/(4*unit_mv/1000) - 1)'
.meas tran ref_ratio_p4_pct param='100*(ref_p4/(unit_mv/1000) - 1)'

.control
set num_threads=1
.endc
.end
