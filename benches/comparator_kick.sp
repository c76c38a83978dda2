* SAR7 comparator decisions and kickback on the converter's front end
.include "../cells/sar7.spice"
.include "sar7_sources.inc"

* TIMING AND COMMON MODE
xpl p0 p1 p2 p3 p4 clkc smp smpb rst rstb iso isob drv drvb en1 en2 en3 en4 s20 s20b s8 s8b s3 s3b s1 s1b vdd_pin 0 phase_logic
xvcm vref_pin vcm 0 vcm_divider
xmid mid vcm rst rstb vdd_pin 0 mid_reference

* SIG SIDE
* The array's registers are held in reset, so every residue stays where it was
* sampled and the REF-DAC steps alone set what each phase compares against.
xbsp vinp topp smp vdd_pin 0 bootstrap_switch
xbsn vinn topn smp vdd_pin 0 bootstrap_switch
xdac topp topn vinp vinn smp smpb 0 g_p_a1l 0 g_p_b1l 0 g_p_a2l pu_p_b2u pd_p_b2u pu_p_b2l
+ pd_p_b2l pu_p_a3u pd_p_a3u pu_p_a3l pd_p_a3l 0 g_p_b3l 0 g_n_a1l 0 g_n_b1l 0 g_n_a2l pu_n_b2u
+ pd_n_b2u pu_n_b2l pd_n_b2l pu_n_a3u pd_n_a3u pu_n_a3l pd_n_a3l 0 g_n_b3l vref_pin vdd_pin 0 sigdac_array
xdlog 0 0 0 0 0 0 0 0 0 0 0 0 drv drvb g_p_a1l g_p_b1l g_p_a2l pu_p_b2u pd_p_b2u
+ pu_p_b2l pd_p_b2l pu_p_a3u pd_p_a3u pu_p_a3l pd_p_a3l g_p_b3l g_n_a1l g_n_b1l g_n_a2l pu_n_b2u
+ pd_n_b2u pu_n_b2l pd_n_b2l pu_n_a3u pd_n_a3u pu_n_a3l pd_n_a3l g_n_b3l vdd_pin 0 sigdac_logic
xiso topp topn cmpp cmpn vcm iso rst rstb vdd_pin 0 cmp_isolation

* REF SIDE
xref rtopp rtopn s20 s20b s8 s8b s3 s3b s1 s1b vref_pin vdd_pin 0 refdac
xbrp vcm rtopp smp vdd_pin 0 bootstrap_switch
xbrn vcm rtopn smp vdd_pin 0 bootstrap_switch
xisor rtopp rtopn refp refn vcm iso rst rstb vdd_pin 0 cmp_isolation

* COMPARATORS
xcmph cmpp cmpn refp refn clkc high_p high_n vdd_pin 0 comparator
xcmpm cmpp cmpn mid mid clkc mid_p mid_n vdd_pin 0 comparator
xcmpl cmpp cmpn refn refp clkc low_p low_n vdd_pin 0 comparator
xcmpd refp refn vcm vcm clkc dummy_p dummy_n vdd_pin 0 comparator

* REGISTERS
* four on every output of the three deciding comparators, as in the
* converter, outputs unloaded; the dummy's outputs carry nothing there either
xrhp1 high_p en1 rstb qhp1 vdd_pin 0 dreg
xrhp2 high_p en2 rstb qhp2 vdd_pin 0 dreg
xrhp3 high_p en3 rstb qhp3 vdd_pin 0 dreg
xrhp4 high_p en4 rstb qhp4 vdd_pin 0 dreg
xrhn1 high_n en1 rstb qhn1 vdd_pin 0 dreg
xrhn2 high_n en2 rstb qhn2 vdd_pin 0 dreg
xrhn3 high_n en3 rstb qhn3 vdd_pin 0 dreg
xrhn4 high_n en4 rstb qhn4 vdd_pin 0 dreg
xrmp1 mid_p en1 rstb qmp1 vdd_pin 0 dreg
xrmp2 mid_p en2 rstb qmp2 vdd_pin 0 dreg
xrmp3 mid_p en3 rstb qmp3 vdd_pin 0 dreg
xrmp4 mid_p en4 rstb qmp4 vdd_pin 0 dreg
xrmn1 mid_n en1 rstb qmn1 vdd_pin 0 dreg
xrmn2 mid_n en2 rstb qmn2 vdd_pin 0 dreg
xrmn3 mid_n en3 rstb qmn3 vdd_pin 0 dreg
xrmn4 mid_n en4 rstb qmn4 vdd_pin 0 dreg
xrlp1 low_p en1 rstb qlp1 vdd_pin 0 dreg
xrlp2 low_p en2 rstb qlp2 vdd_pin 0 dreg
xrlp3 low_p en3 rstb qlp3 vdd_pin 0 dreg
xrlp4 low_p en4 rstb qlp4 vdd_pin 0 dreg
xrln1 low_n en1 rstb qln1 vdd_pin 0 dreg
xrln2 low_n en2 rstb qln2 vdd_pin 0 dreg
xrln3 low_n en3 rstb qln3 vdd_pin 0 dreg
xrln4 low_n en4 rstb qln4 vdd_pin 0 dreg

* VCM CHARGE RETURN
* last, so that the fixed seeds' mismatch draws stay on the same devices
xvcmr vcm smp isob vref_pin 0 vcm_replenish

* INPUTS
* One differential input a conversion. Each changes just after track begins,
* so it has settled on the top plates long before sampling ends. The first
* conversion starts from the operating point, with the boot capacitors empty,
* and is not judged.
.param d0={64*vref/128} d1={d0} d2=0 d3=0 d4=0 d5=0 d6=0
.func change(k) {k*tconv + 0.3n}
vinp_src vinp_s 0 pwl(0 {vref/2 + d0/2}
+ {change(1)} {vref/2 + d0/2} {change(1) + 0.2n} {vref/2 + d1/2} {change(2)} {vref/2 + d1/2} {change(2) + 0.2n} {vref/2 + d2/2}
+ {change(3)} {vref/2 + d2/2} {change(3) + 0.2n} {vref/2 + d3/2} {change(4)} {vref/2 + d3/2} {change(4) + 0.2n} {vref/2 + d4/2}
+ {change(5)} {vref/2 + d4/2} {change(5) + 0.2n} {vref/2 + d5/2} {change(6)} {vref/2 + d5/2} {change(6) + 0.2n} {vref/2 + d6/2})
vinn_src vinn_s 0 pwl(0 {vref/2 - d0/2}
+ {change(1)} {vref/2 - d0/2} {change(1) + 0.2n} {vref/2 - d1/2} {change(2)} {vref/2 - d1/2} {change(2) + 0.2n} {vref/2 - d2/2}
+ {change(3)} {vref/2 - d2/2} {change(3) + 0.2n} {vref/2 - d3/2} {change(4)} {vref/2 - d3/2} {change(4) + 0.2n} {vref/2 - d4/2}
+ {change(5)} {vref/2 - d4/2} {change(5) + 0.2n} {vref/2 - d5/2} {change(6)} {vref/2 - d5/2} {change(6) + 0.2n} {vref/2 - d6/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.save v(clkc) v(vdd_pin) v(vref_src) v(cmpp) v(cmpn) v(refp) v(refn) v(mid) v(high_p) v(high_n) v(mid_p) v(mid_n) v(low_p) v(low_n)
.tran 50p {7*tconv - 1n} 0 50p

.control
set num_threads=1

* CALIBRATION
* A short run to the first P1 edge of conversion 1 reads the gain from the input
* to the SIG gates and the P1 threshold, so that the P1 cases sit at the margins
* they name whatever the corner does to the REF-DAC ratio. Vu is the REF step at
* the P4 edge of the warm-up, the unit the post script judges in. Conversion 1
* repeats the warm-up input for this run only, because the warm-up samples short
* at ss_cold (a gain of 0.52 against 0.83). Later steps are within 3 % of their
* nominal units and need no calibration.
tran 50p 43.6n 0 50p
let tenth = 0.1*v(vdd_pin)[0]
let lsb = 2*v(vref_src)[0]/128
let dcal = 32*lsb
meas tran tunit when v(clkc)=$&tenth rise=4
meas tran tedge when v(clkc)=$&tenth rise=5
let ref = v(refp) - v(refn)
let sig = v(cmpp) - v(cmpn)
meas tran vu find ref at=tunit
meas tran threshold find ref at=tedge
meas tran residue find sig at=tedge
let gain = residue/dcal

* CASES
* residue +16 Vu beyond the P1 threshold, for the kick
let d = (threshold + 16*vu)/gain
alterparam d1 = $&d
* -1 Vu at every phase for CMP_MID, after a large positive decision
let d = -lsb
alterparam d2 = $&d
* -8 Vu beyond the negative P1 threshold, for the kick
let d = -(threshold + 8*vu)/gain
alterparam d3 = $&d
* +1 Vu beyond the P4 threshold, CMP_HIGH below at P2 and P3
let d = 2*lsb
alterparam d4 = $&d
* CMP_LOW above by 7 Vu at P2, then below by 1 Vu at P3
let d = -5*lsb
alterparam d5 = $&d
* +1 Vu beyond the P1 threshold
let d = (threshold + vu)/gain
alterparam d6 = $&d
let vu_mv = 1000*vu
echo calibration_gain = $&gain
echo calibration_vu_mv = $&vu_mv
reset
run

set wr_singlescale
set wr_vecnames
wrdata kick.dat v(clkc) v(vdd_pin) v(cmpp) v(cmpn) v(refp) v(refn) v(mid) v(high_p) v(high_n) v(mid_p) v(mid_n) v(low_p) v(low_n)
.endc
.end
