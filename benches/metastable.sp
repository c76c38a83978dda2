* SAR7 codes 0.2 mV either side of the cycle-1 CMP_MID threshold
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* set from the control block
vinp_src vinp_s 0 dc {vref/2}
vinn_src vinn_s 0 dc {vref/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames

* BISECTION
* The search runs as one transient. It stops 0.4 ns after P1 of each
* conversion falls (12.8 ns into the conversion), where DREG1 and DREG2 of
* cycle 1 hold the decision, and sets the input of the next conversion there,
* after the hold has begun. Conversion 0 is discarded. The first search finds
* where DREG1 sets. Its steps usually bracket where DREG2 stops setting as
* well; if not, the second search closes that edge, probing down to 1.1 mV
* below the DREG1 edge when no step read DREG2 set. The undecided band lies
* between the two edges. Inputs are in LSB from mid-scale.
let first_steps = 10
let second_steps = 8
let steps = first_steps + second_steps
let closed = 0.0005
let low = -0.25
let high = 0.25
let search = vector(steps)
let tried = vector(steps)
let input_end = vector(steps)
let q1_end = vector(steps)
let q2_end = vector(steps)
let vdd_end = vector(steps)
let half_ref = @vvref[dc]/2
let lsb_side = @vvref[dc]/128
let conversion_time = 33.333n
let upper = 0
let middle = 0
let inp = half_ref + middle*lsb_side
let inn = half_ref - middle*lsb_side
alter @vinp_src[dc] = inp
alter @vinn_src[dc] = inn
save v(vinp_s) v(vinn_s) v(q1) v(q2) v(vdd_pin)
let step = 0
let searching = 1
dowhile searching gt 0
  let stop_time = (step + 1)*conversion_time + 12.8n
  delete all
  stop when time > $&stop_time
  if step eq 0
    tran 50p 700n 0 50p
  else
    resume
  end
  let last = length(time) - 1
  let end_time = time[last]
  if end_time lt stop_time
    echo ERROR: bisection step $&step stopped at $&end_time s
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
  let step = step + 1

  * DREG2 EDGE FROM THE FIRST SEARCH
  if step eq first_steps
    let upper = (low + high)/2
    let set_below = high - 0.06
    let k = 0
    dowhile k lt first_steps
      if q2_end[k] gt vdd_end[k]/2
        if tried[k] gt set_below
          let set_below = tried[k]
        end
      end
      let k = k + 1
    end
    let clear_above = high
    let k = 0
    dowhile k lt first_steps
      if q2_end[k] le vdd_end[k]/2
        if tried[k] gt set_below
          if tried[k] lt clear_above
            let clear_above = tried[k]
          end
        end
      end
      let k = k + 1
    end
    let low = set_below
    let high = clear_above
  end
  if step ge first_steps
    if high - low le closed
      let searching = 0
    end
  end
  if step ge steps
    let searching = 0
  end
  let middle = (low + high)/2
  let inp = half_ref + middle*lsb_side
  let inn = half_ref - middle*lsb_side
  alter @vinp_src[dc] = inp
  alter @vinn_src[dc] = inn
end
delete all
destroy $curplot
let used = step
let threshold = (upper + (low + high)/2)/2

* CONVERSIONS
* Two conversions a run, and the first is discarded.
let inp = half_ref + threshold*lsb_side + 0.1e-3
let inn = half_ref - threshold*lsb_side - 0.1e-3
alter @vinp_src[dc] = inp
alter @vinn_src[dc] = inn
save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 67.17n 0 50p
wrdata codes_plus.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
destroy $curplot

let inp = half_ref + threshold*lsb_side - 0.1e-3
let inn = half_ref - threshold*lsb_side + 0.1e-3
alter @vinp_src[dc] = inp
alter @vinn_src[dc] = inn
save v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 67.17n 0 50p
wrdata codes_minus.dat v(p0) v(vdd_pin) v(vref_src) v(vinp_s) v(vinn_s) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
destroy $curplot

* RECORD
setplot new
let row = vector(used)
setscale row
let search_number = search[0,used - 1]
let offset_lsb = tried[0,used - 1]
let input_mv = input_end[0,used - 1]
let q1_v = q1_end[0,used - 1]
let q2_v = q2_end[0,used - 1]
let vdd_v = vdd_end[0,used - 1]
wrdata bisection.dat search_number offset_lsb input_mv q1_v q2_v vdd_v
.endc
.end
