* SAR7 codes with CMP_MID held undecided through one phase
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUTS
* Conversion k holds CMP_MID undecided in cycle k. Each input puts the residue
* of its forced cycle half an LSB above zero, where the NCE code is exact.
* Conversion 0 is discarded, and each input changes mid-conversion, well
* after sampling.
.func vdiff(x) {(x - 64)*2*vref/128}
.param x1=64.5 x2=80.5 x3=86.5 x4=76.5
vinp_src vinp_s 0 pwl(0 {vref/2 + vdiff(x1)/2} {1*tconv + 12n} {vref/2 + vdiff(x1)/2} {1*tconv + 13n} {vref/2 + vdiff(x2)/2} {2*tconv + 12n} {vref/2 + vdiff(x2)/2} {2*tconv + 13n} {vref/2 + vdiff(x3)/2} {3*tconv + 12n} {vref/2 + vdiff(x3)/2} {3*tconv + 13n} {vref/2 + vdiff(x4)/2})
vinn_src vinn_s 0 pwl(0 {vref/2 - vdiff(x1)/2} {1*tconv + 12n} {vref/2 - vdiff(x1)/2} {1*tconv + 13n} {vref/2 - vdiff(x2)/2} {2*tconv + 12n} {vref/2 - vdiff(x2)/2} {2*tconv + 13n} {vref/2 - vdiff(x3)/2} {3*tconv + 12n} {vref/2 - vdiff(x3)/2} {3*tconv + 13n} {vref/2 - vdiff(x4)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* FORCING
* Bench-only switches pull both CMP_MID outputs to ground from 0.5 ns before
* Pk of conversion k rises until 0.6 ns after it falls. The latch still
* resolves inside the comparator, but neither DREG1 nor DREG2 of that cycle
* sees a decision. Both outputs are low in reset, so this is the undecided
* state. 1 ohm holds an output inverter's pull-up under a millivolt.
.func pstart(k) {k*tconv + 9.28n + 6n*(k - 1)}
vforce force 0 pwl(0 0
+ {pstart(1) - 0.5n} 0 {pstart(1) - 0.4n} 1 {pstart(1) + 3.7n} 1 {pstart(1) + 3.8n} 0
+ {pstart(2) - 0.5n} 0 {pstart(2) - 0.4n} 1 {pstart(2) + 3.7n} 1 {pstart(2) + 3.8n} 0
+ {pstart(3) - 0.5n} 0 {pstart(3) - 0.4n} 1 {pstart(3) + 3.7n} 1 {pstart(3) + 3.8n} 0
+ {pstart(4) - 0.5n} 0 {pstart(4) - 0.4n} 1 {pstart(4) + 3.7n} 1 {pstart(4) + 3.8n} 0)
sforce_p xdut.mid_p 0 force 0 hold_low
sforce_n xdut.mid_n 0 force 0 hold_low
.model hold_low sw vt=0.5 vh=0.1 ron=1 roff=1e9

.tran 50p {5*tconv + 0.5n} 0 50p

.control
set num_threads=1
option noinit
save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(force) v(xdut.mid_p) v(xdut.mid_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* FORCING CHECK
* The highest voltage on either CMP_MID output while the switches are on
let held = v(force) gt 0.9
let mid_high = vecmax(held*v(xdut.mid_p))
let mid_high_n = vecmax(held*v(xdut.mid_n))
echo CMP_MID outputs while forced reach $&mid_high V and $&mid_high_n V
.endc
.end
