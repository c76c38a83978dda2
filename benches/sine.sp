* SAR7 near-Nyquist sine, one chunk of eight coherent samples
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* -0.5 dBFS in bin 63 of 128 (14.77 MHz). Conversion m of chunk c takes
* sample 8c + m - 1 of the record, so the sixteen chunks make one coherent
* record of 128 samples. The phase is read at the fall of P0, plus a small
* offset so that no sample lands on a peak or a zero.
.param chunk=0
.param samples=128 bin=63
.param famp={0.944*vref/2}
.param fin={bin/(samples*tconv)}
.param phase={360*bin*(8*chunk - 1)/samples - 360*fin*7.33n + 7}
vinp_src vinp_s 0 sin({vref/2} {famp} {fin} 0 0 {phase})
vinn_src vinn_s 0 sin({vref/2} {-famp} {fin} 0 0 {phase})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.save v(p0) v(vdd_pin) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 50p {9*tconv + 0.5n} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(p0) v(vdd_pin) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
