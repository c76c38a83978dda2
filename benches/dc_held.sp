* SAR7 DC codes, one input held through twenty conversions
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* HELD INPUT
* Held from the operating point, so VCM and the REF top plates start from
* their idle levels and reach their loaded ones as the converter runs.
.param input_lsb=120.975
.func vdiff(x) {(x - 64)*2*vref/128}
vinp_src vinp_s 0 {vref/2 + vdiff(input_lsb)/2}
vinn_src vinn_s 0 {vref/2 - vdiff(input_lsb)/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(xdut.vcm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 50p {20*tconv + 0.5n} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(xdut.vcm) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
