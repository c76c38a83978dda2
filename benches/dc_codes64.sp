* SAR7 DC codes, 64-input set, one chunk of eight
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* DC INPUTS
* Conversion 0 is discarded. Each input changes mid-conversion, well after sampling.
.param chunk=0
.func kin(j) {8*chunk + j}
.func vdiff(j) {(0.5 + 127*kin(j)/63 - 64)*2*vref/128}
vinp_src vinp_s 0 pwl(0 {vref/2 + vdiff(0)/2} {1*tconv + 12n} {vref/2 + vdiff(0)/2} {1*tconv + 13n} {vref/2 + vdiff(1)/2} {2*tconv + 12n} {vref/2 + vdiff(1)/2} {2*tconv + 13n} {vref/2 + vdiff(2)/2} {3*tconv + 12n} {vref/2 + vdiff(2)/2} {3*tconv + 13n} {vref/2 + vdiff(3)/2} {4*tconv + 12n} {vref/2 + vdiff(3)/2} {4*tconv + 13n} {vref/2 + vdiff(4)/2} {5*tconv + 12n} {vref/2 + vdiff(4)/2} {5*tconv + 13n} {vref/2 + vdiff(5)/2} {6*tconv + 12n} {vref/2 + vdiff(5)/2} {6*tconv + 13n} {vref/2 + vdiff(6)/2} {7*tconv + 12n} {vref/2 + vdiff(6)/2} {7*tconv + 13n} {vref/2 + vdiff(7)/2})
vinn_src vinn_s 0 pwl(0 {vref/2 - vdiff(0)/2} {1*tconv + 12n} {vref/2 - vdiff(0)/2} {1*tconv + 13n} {vref/2 - vdiff(1)/2} {2*tconv + 12n} {vref/2 - vdiff(1)/2} {2*tconv + 13n} {vref/2 - vdiff(2)/2} {3*tconv + 12n} {vref/2 - vdiff(2)/2} {3*tconv + 13n} {vref/2 - vdiff(3)/2} {4*tconv + 12n} {vref/2 - vdiff(3)/2} {4*tconv + 13n} {vref/2 - vdiff(4)/2} {5*tconv + 12n} {vref/2 - vdiff(4)/2} {5*tconv + 13n} {vref/2 - vdiff(5)/2} {6*tconv + 12n} {vref/2 - vdiff(5)/2} {6*tconv + 13n} {vref/2 - vdiff(6)/2} {7*tconv + 12n} {vref/2 - vdiff(6)/2} {7*tconv + 13n} {vref/2 - vdiff(7)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 50p {9*tconv + 0.5n} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
