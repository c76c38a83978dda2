* SAR7 codes 0.2 mV either side of the cycle-1 CMP_MID threshold
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* offset is the distance from mid-scale in LSB, shift a further step in volts
.param offset=0
.param shift=0
vinp_src vinp_s 0 {vref/2 + offset*vref/128 + shift/2}
vinn_src vinn_s 0 {vref/2 - offset*vref/128 - shift/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames

* BISECTION
* Each run stops 0.4 ns after P1 of conversion 1 falls (tconv + 12.8 ns), where
* DREG1 and DREG2 of cycle 1 hold the decision. Conversion 0 is discarded.
* The first search finds where DREG1 sets, the second, within 1.1 mV below,
* where DREG2 stops setting; the undecided band lies between. alterparam gets
* the offset as text of six digits, so the input is recorded from the sources.
let steps = 19
let first_steps = 11
let low = -0.5
let high = 0.5
let search = vector(steps)
let tried = vector(steps)
let input_end = vector(steps)
let q1_end = vector(steps)
let q2_end = vector(steps)
let vdd_end = vector(steps)
let upper = 0
let step = 0
dowhile step lt steps
  if step eq first_steps
    let upper = (low + high)/2
    let low = upper - 0.06
    let high = upper
  end
  let middle = (low + high)/2
  alterparam offset = $&middle
  reset
  save v(vinp_s) v(vinn_s) v(q1) v(q2) v(vdd_pin)
  tran 50p 46.13n 0 50p
  let last = length(time) - 1
  let end_time = time[last]
  if end_time lt 46.1n
    echo ERROR: bisection run stopped at $&end_time s
    quit 1
  end
  let q1_now = v(q1)[last]
  let q2_now = v(q2)[last]
  let vdd_now = v(vdd_pin)[last]
  let tried[step] = middle
  let input_end[step] = 1000*(v(vinp_s)[last] - v(vinn_s)[last])
  let q1_end[step] = q1_now
  let q2_end[step] = q2_now
  let vdd_end[step] = vdd_now
  echo bisection step $&step offset $&middle LSB q1 $&q1_now V q2 $&q2_now V
  if step lt first_steps
    let search[step] = 1
    if q1_now gt vdd_now/2
      let high = middle
    else
      let low = middle
    end
  else
    let search[step] = 2
    if q2_now gt vdd_now/2
      let low = middle
    else
      let high = middle
    end
  end
  destroy $curplot
  let step = step + 1
end
let threshold = (upper + (low + high)/2)/2

* CONVERSIONS
* Two conversions a run, and the first is discarded.
alterparam offset = $&threshold
alterparam shift = 0.2e-3
reset
save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 67.17n 0 50p
wrdata codes_plus.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
destroy $curplot

alterparam shift = -0.2e-3
reset
save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 67.17n 0 50p
wrdata codes_minus.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
destroy $curplot

* RECORD
setplot new
let row = vector(steps)
setscale row
let search_number = search
let offset_lsb = tried
let input_mv = input_end
let q1_v = q1_end
let q2_v = q2_end
let vdd_v = vdd_end
wrdata bisection.dat search_number offset_lsb input_mv q1_v q2_v vdd_v
.endc
.end
