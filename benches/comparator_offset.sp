* SAR7 comparator offsets at the REF-DAC steps, referred to the SIG inputs
.include "../cells/sar7.spice"
.include "sar7_sources.inc"

* TIMING AND COMMON MODE
xpl p0 p1 p2 p3 p4 clkc smp smpb rst rstb iso isob en1 en2 en3 en4 s20 s20b s8 s8b s3 s3b s1 s1b vdd_pin 0 phase_logic
xvcm vref_pin vcm 0 vcm_divider
xmid mid vcm rst rstb vdd_pin 0 mid_reference

* REF SIDE
xref rtopp rtopn s20 s20b s8 s8b s3 s3b s1 s1b vref_pin vdd_pin 0 refdac
xbrp vcm rtopp smp vdd_pin 0 bootstrap_switch
xbrn vcm rtopn smp vdd_pin 0 bootstrap_switch
xisor rtopp rtopn refp refn vcm iso rst rstb vdd_pin 0 cmp_isolation

* SIG SIDE
* Every comparator has its own 3 pF top plates, sampled at VREF/2 through the
* bootstrapped switch, so the three searches run side by side. After track the
* bottom plates move the residue near the P1 threshold, and after P1 near the
* P4 threshold, as the SIG-DAC would. Offsets are read at the gates, so the
* division by the gate and switch capacitance does not enter them.
.param high_p1=0 high_p4=0 low_p1=0 low_p4=0 mid_p4=0
.param high_c1=0.54 high_c4=0.017 low_c1=-0.54 low_c4=-0.017 mid_c4=0
vtrack track_src 0 {vref/2}
rtrack track_src track 50

.subckt offset_input track top_p top_n cmp_p cmp_n vcm smp iso rst rstb vdd vss level1=0 level4=0
xsp track top_p smp vdd vss bootstrap_switch
xsn track top_n smp vdd vss bootstrap_switch
xcp top_p drive_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcn top_n drive_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
vdp source_p vss pwl(0 {vref/2} 8n {vref/2} 8.3n {vref/2 + level1/2} 12.5n {vref/2 + level1/2} 13.5n {vref/2 + level4/2})
vdn source_n vss pwl(0 {vref/2} 8n {vref/2} 8.3n {vref/2 - level1/2} 12.5n {vref/2 - level1/2} 13.5n {vref/2 - level4/2})
rdp source_p drive_p 50
rdn source_n drive_n 50
xiso top_p top_n cmp_p cmp_n vcm iso rst rstb vdd vss cmp_isolation
.ends offset_input

xhigh_in track high_topp high_topn high_cmpp high_cmpn vcm smp iso rst rstb vdd_pin 0 offset_input level1={high_c1 + high_p1} level4={high_c4 + high_p4}
xlow_in track low_topp low_topn low_cmpp low_cmpn vcm smp iso rst rstb vdd_pin 0 offset_input level1={low_c1 + low_p1} level4={low_c4 + low_p4}
xmid_in track mid_topp mid_topn mid_cmpp mid_cmpn vcm smp iso rst rstb vdd_pin 0 offset_input level1={mid_c4 + mid_p4} level4={mid_c4 + mid_p4}

* COMPARATORS
xcmph high_cmpp high_cmpn refp refn clkc high_op high_on vdd_pin 0 comparator
xcmpm mid_cmpp mid_cmpn mid mid clkc mid_op mid_on vdd_pin 0 comparator
xcmpl low_cmpp low_cmpn refn refp clkc low_op low_on vdd_pin 0 comparator
xcmpd refp refn vcm vcm clkc dummy_op dummy_on vdd_pin 0 comparator

* REGISTERS
xr_high_op1 high_op en1 rstb high_op1 vdd_pin 0 dreg
xr_high_op2 high_op en2 rstb high_op2 vdd_pin 0 dreg
xr_high_op3 high_op en3 rstb high_op3 vdd_pin 0 dreg
xr_high_op4 high_op en4 rstb high_op4 vdd_pin 0 dreg
xr_high_on1 high_on en1 rstb high_on1 vdd_pin 0 dreg
xr_high_on2 high_on en2 rstb high_on2 vdd_pin 0 dreg
xr_high_on3 high_on en3 rstb high_on3 vdd_pin 0 dreg
xr_high_on4 high_on en4 rstb high_on4 vdd_pin 0 dreg
xr_mid_op1 mid_op en1 rstb mid_op1 vdd_pin 0 dreg
xr_mid_op2 mid_op en2 rstb mid_op2 vdd_pin 0 dreg
xr_mid_op3 mid_op en3 rstb mid_op3 vdd_pin 0 dreg
xr_mid_op4 mid_op en4 rstb mid_op4 vdd_pin 0 dreg
xr_mid_on1 mid_on en1 rstb mid_on1 vdd_pin 0 dreg
xr_mid_on2 mid_on en2 rstb mid_on2 vdd_pin 0 dreg
xr_mid_on3 mid_on en3 rstb mid_on3 vdd_pin 0 dreg
xr_mid_on4 mid_on en4 rstb mid_on4 vdd_pin 0 dreg
xr_low_op1 low_op en1 rstb low_op1 vdd_pin 0 dreg
xr_low_op2 low_op en2 rstb low_op2 vdd_pin 0 dreg
xr_low_op3 low_op en3 rstb low_op3 vdd_pin 0 dreg
xr_low_op4 low_op en4 rstb low_op4 vdd_pin 0 dreg
xr_low_on1 low_on en1 rstb low_on1 vdd_pin 0 dreg
xr_low_on2 low_on en2 rstb low_on2 vdd_pin 0 dreg
xr_low_on3 low_on en3 rstb low_on3 vdd_pin 0 dreg
xr_low_on4 low_on en4 rstb low_on4 vdd_pin 0 dreg
xr_dummy_op dummy_op en1 rstb dummy_op1 vdd_pin 0 dreg
xr_dummy_on dummy_on en1 rstb dummy_on1 vdd_pin 0 dreg

.tran 50p 31n 0 50p

.control
set num_threads=1

* NET INPUTS
* what each search reads: SIG difference at the gates less the comparator's
* own REF difference, at the P1 and P4 edges, and its decision late in the phase
* index 0 high P1, 1 low P1, 2 high P4, 3 low P4, 4 mid P4
let net = vector(5)
let above = vector(5)
let centre = vector(5)

* CALIBRATION
* One run at the nominal drives finds the drive of each search that puts its
* gates on their threshold, from the measured drive-to-gate ratio.
run
let tenth = 0.1*v(vdd_pin)[0]
let ninety = 0.9*v(vdd_pin)[0]
meas tran e1 when v(clkc)=$&tenth rise=1
meas tran e4 when v(clkc)=$&tenth rise=4
let refdiff = v(refp) - v(refn)
let highsig = v(high_cmpp) - v(high_cmpn)
let lowsig = v(low_cmpp) - v(low_cmpn)
meas tran r1 find refdiff at=e1
meas tran r4 find refdiff at=e4
meas tran h1 find highsig at=e1
meas tran l1 find lowsig at=e1
meas tran h4 find highsig at=e4
meas tran l4 find lowsig at=e4
let ratio = h1/0.54
let const.centre[0] = 0.54 + (r1 - h1)/ratio
let const.centre[1] = -0.54 + (-r1 - l1)/ratio
let const.centre[2] = 0.017 + (r4 - h4)/ratio
let const.centre[3] = -0.017 + (-r4 - l4)/ratio
let const.centre[4] = 0
let c0 = const.centre[0]
let c1 = const.centre[1]
let c2 = const.centre[2]
let c3 = const.centre[3]
echo centres $&c0 $&c1 $&c2 $&c3
alterparam high_c1 = $&c0
alterparam low_c1 = $&c1
alterparam high_c4 = $&c2
alterparam low_c4 = $&c3

* SEARCH
* Count-limited bisection of the drive around each centre: 8 halvings of
* +-25.6 mV leave a bracket of 0.2 mV. A bound that was never simulated stays
* marked, and a search that ends on one has left its range.
setplot const
let lo = vector(5)*0 - 0.0256
let hi = vector(5)*0 + 0.0256
let lo_net = vector(5)*0
let hi_net = vector(5)*0
let lo_seen = vector(5)*0
let hi_seen = vector(5)*0
let step = 0
while step lt 8
  setplot const
  let mid = (lo + hi)/2
  let m0 = mid[0]
  let m1 = mid[1]
  let m2 = mid[2]
  let m3 = mid[3]
  let m4 = mid[4]
  alterparam high_p1 = $&m0
  alterparam low_p1 = $&m1
  alterparam high_p4 = $&m2
  alterparam low_p4 = $&m3
  alterparam mid_p4 = $&m4
  reset
  run
  let half = 0.5*v(vdd_pin)[0]
  let tenth = 0.1*v(vdd_pin)[0]
  let ninety = 0.9*v(vdd_pin)[0]
  meas tran e1 when v(clkc)=$&tenth rise=1
  meas tran e4 when v(clkc)=$&tenth rise=4
  meas tran f1 when v(clkc)=$&ninety fall=1
  meas tran f4 when v(clkc)=$&ninety fall=4
  let refdiff = v(refp) - v(refn)
  let middiff = v(mid) - v(mid)
  let highsig = v(high_cmpp) - v(high_cmpn)
  let lowsig = v(low_cmpp) - v(low_cmpn)
  let midsig = v(mid_cmpp) - v(mid_cmpn)
  meas tran r1 find refdiff at=e1
  meas tran r4 find refdiff at=e4
  meas tran rm find middiff at=e4
  meas tran h1 find highsig at=e1
  meas tran l1 find lowsig at=e1
  meas tran h4 find highsig at=e4
  meas tran l4 find lowsig at=e4
  meas tran s4 find midsig at=e4
  meas tran dh1 find v(high_op) at=f1
  meas tran dl1 find v(low_op) at=f1
  meas tran dh4 find v(high_op) at=f4
  meas tran dl4 find v(low_op) at=f4
  meas tran dm4 find v(mid_op) at=f4
  echo step $&step drives $&m0 $&m1 $&m2 $&m3 $&m4 decisions $&dh1 $&dl1 $&dh4 $&dl4 $&dm4
  let const.net[0] = h1 - r1
  let const.net[1] = l1 + r1
  let const.net[2] = h4 - r4
  let const.net[3] = l4 + r4
  let const.net[4] = s4 - rm
  let const.above[0] = dh1 gt half
  let const.above[1] = dl1 gt half
  let const.above[2] = dh4 gt half
  let const.above[3] = dl4 gt half
  let const.above[4] = dm4 gt half
  setplot const
  let hi = above*mid + (1 - above)*hi
  let hi_net = above*net + (1 - above)*hi_net
  let hi_seen = above + (1 - above)*hi_seen
  let lo = (1 - above)*mid + above*lo
  let lo_net = (1 - above)*net + above*lo_net
  let lo_seen = (1 - above) + above*lo_seen
  let step = step + 1
end

* OFFSETS
* net input midway between the last runs on either side of each trip, in mV
let offset = 500*(lo_net + hi_net)
let offset_high_p1_mv = offset[0]
let offset_low_p1_mv = offset[1]
let offset_high_mv = offset[2]
let offset_low_mv = offset[3]
let offset_mid_mv = offset[4]
let seen = lo_seen + hi_seen
let bracket_edge = 10 - seen[0] - seen[1] - seen[2] - seen[3] - seen[4]
print offset_high_p1_mv offset_low_p1_mv offset_high_mv offset_low_mv offset_mid_mv bracket_edge
.endc
.end
