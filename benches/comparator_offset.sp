* SAR7 comparator offsets at the REF-DAC steps, referred to the SIG inputs
.include "../cells/sar7.spice"
.include "sar7_sources.inc"

* TIMING AND REFERENCES
* The converter's own phase logic steps the REF-DAC, and its own divider gives VCM.
xpl p0 p1 p2 p3 p4 clkc smp smpb rst rstb iso isob en1 en2 en3 en4 s20 s20b s8 s8b s3 s3b s1 s1b vdd_pin 0 phase_logic
xref refp refn vcm rst rstb iso isob s20 s20b s8 s8b s3 s3b s1 s1b vref_pin vdd_pin 0 refdac
xvcm vref_pin vcm vcmc vdd_pin 0 vcm_divider
xdref1 vref_pin 0 decap
xdref2 vref_pin 0 decap
xdref3 vref_pin 0 decap
xdref4 vref_pin 0 decap
xddd1 vdd_pin 0 decap
xddd2 vdd_pin 0 decap

* SIG INPUTS
* Each comparator has its own top plates (3 pF a side) and isolation switch,
* so the three bisections run side by side. As in the converter, a top plate
* is held at its input only in track and then floats, so the comparators'
* kickback moves it and the REF buses alike. The input reaches it through the
* 3 pF capacitor: it steps to near the P1 threshold after track, and to near
* the P4 threshold after P1. Offsets are read at the gates, so the capacitive
* division does not matter.
.param vu=15.5m gain=1.17
.param high_p1=0 high_p4=0 low_p1=0 low_p4=0 mid_p4=0
.model track sw vt={vdd/2} vh=0.1 ron=50 roff=1e12
vtrack track_level 0 {vref/2}
* high
vhigh_d high_d 0 pwl(0 0 8n 0 8.3n {gain*32*vu + high_p1} 12.5n {gain*32*vu + high_p1} 13.5n {gain*vu + high_p4})
bhigh_p high_sp 0 v={vref/2} + v(high_d)/2
bhigh_n high_sn 0 v={vref/2} - v(high_d)/2
rhigh_p high_sp high_drvp 50
rhigh_n high_sn high_drvn 50
xhigh_ctp high_topp high_drvp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xhigh_ctn high_topn high_drvn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
shigh_tp high_topp track_level smp 0 track
shigh_tn high_topn track_level smp 0 track
xhigh_iso high_topp high_topn high_cmpp high_cmpn vcm iso isob rst rstb vdd_pin 0 cmp_isolation

* low
vlow_d low_d 0 pwl(0 0 8n 0 8.3n {-gain*32*vu + low_p1} 12.5n {-gain*32*vu + low_p1} 13.5n {-gain*vu + low_p4})
blow_p low_sp 0 v={vref/2} + v(low_d)/2
blow_n low_sn 0 v={vref/2} - v(low_d)/2
rlow_p low_sp low_drvp 50
rlow_n low_sn low_drvn 50
xlow_ctp low_topp low_drvp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xlow_ctn low_topn low_drvn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
slow_tp low_topp track_level smp 0 track
slow_tn low_topn track_level smp 0 track
xlow_iso low_topp low_topn low_cmpp low_cmpn vcm iso isob rst rstb vdd_pin 0 cmp_isolation

* mid
vmid_d mid_d 0 pwl(0 0 8n 0 8.3n {mid_p4} 12.5n {mid_p4} 13.5n {mid_p4})
bmid_p mid_sp 0 v={vref/2} + v(mid_d)/2
bmid_n mid_sn 0 v={vref/2} - v(mid_d)/2
rmid_p mid_sp mid_drvp 50
rmid_n mid_sn mid_drvn 50
xmid_ctp mid_topp mid_drvp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xmid_ctn mid_topn mid_drvn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
smid_tp mid_topp track_level smp 0 track
smid_tn mid_topn track_level smp 0 track
xmid_iso mid_topp mid_topn mid_cmpp mid_cmpn vcm iso isob rst rstb vdd_pin 0 cmp_isolation

* COMPARATORS
* wired as in the converter, with the dummy that loads the REF buses
xcmph high_cmpp high_cmpn refp refn clkc high_op high_on vdd_pin 0 comparator
xcmpm mid_cmpp mid_cmpn vcmc vcmc clkc mid_op mid_on vdd_pin 0 comparator
xcmpl low_cmpp low_cmpn refn refp clkc low_op low_on vdd_pin 0 comparator
xcmpd refp refn vcmc vcmc clkc dummy_op dummy_on vdd_pin 0 comparator

* REGISTERS
* four a comparator output, as in the converter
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

.tran 50p 31n 0 50p

.control
set num_threads=1
* Count-limited bisection of each comparator's trip point, 15 halvings.
* A set register means the comparator saw its input above its threshold.
let lo = vector(5)
let hi = vector(5)
let lo[0] = -0.3
let hi[0] = 0.3
let lo[1] = -0.3
let hi[1] = 0.3
let lo[2] = -0.1
let hi[2] = 0.1
let lo[3] = -0.1
let hi[3] = 0.1
let lo[4] = -0.1
let hi[4] = 0.1
let mid = vector(5)
let step = 0
while step lt 16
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
  tran 50p 31n 0 50p
  if step lt 15
    meas tran above0 find v(high_op1) at=30.8n
    meas tran below1 find v(low_on1) at=30.8n
    meas tran above2 find v(high_op4) at=30.8n
    meas tran below3 find v(low_on4) at=30.8n
    meas tran above4 find v(mid_op4) at=30.8n
    let half = v(vdd_pin)[0]/2
    let up = vector(5)
    let up[0] = above0 gt half
    let up[1] = below1 lt half
    let up[2] = above2 gt half
    let up[3] = below3 lt half
    let up[4] = above4 gt half
    let hi = up*mid + (1 - up)*hi
    let lo = (1 - up)*mid + up*lo
  end
  let step = step + 1
end

* OFFSETS
* SIG difference at the gates minus the threshold that the REF gates set,
* both just before the phase edge, at the trip point found
meas tran sh1p find v(high_cmpp) at=9.25n
meas tran sh1n find v(high_cmpn) at=9.25n
meas tran sl1p find v(low_cmpp) at=9.25n
meas tran sl1n find v(low_cmpn) at=9.25n
meas tran sh4p find v(high_cmpp) at=27.25n
meas tran sh4n find v(high_cmpn) at=27.25n
meas tran sl4p find v(low_cmpp) at=27.25n
meas tran sl4n find v(low_cmpn) at=27.25n
meas tran sm4p find v(mid_cmpp) at=27.25n
meas tran sm4n find v(mid_cmpn) at=27.25n
meas tran r1p find v(refp) at=9.25n
meas tran r1n find v(refn) at=9.25n
meas tran r4p find v(refp) at=27.25n
meas tran r4n find v(refn) at=27.25n
let offset_high_p1_mv = 1000*((sh1p - sh1n) - (r1p - r1n))
let offset_low_p1_mv = 1000*((sl1p - sl1n) - (r1n - r1p))
let offset_high_mv = 1000*((sh4p - sh4n) - (r4p - r4n))
let offset_low_mv = 1000*((sl4p - sl4n) - (r4n - r4p))
let offset_mid_mv = 1000*(sm4p - sm4n)
let bracket_edge = (abs(mid[0]) gt 0.299) + (abs(mid[1]) gt 0.299) + (abs(mid[2]) gt 0.099) + (abs(mid[3]) gt 0.099) + (abs(mid[4]) gt 0.099)
print offset_high_p1_mv offset_low_p1_mv offset_high_mv offset_low_mv offset_mid_mv bracket_edge
.endc
.end
