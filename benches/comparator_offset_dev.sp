* comparator: offset referred to the SIG inputs, by bisection, per REF step
* Same fixture as comparator_decision: 10 k into about 3 pF MIM on every gate,
* four set-only registers on each output (EN = Pi, reset once before P1), the
* ADC's CLK (P1..P4). Each trial holds its inputs for the run and reads the
* decision late in P2 (18.25 ns), after one evaluation and one reset.
* For each REF step (mid: REF gates both on VCM; p1: REF difference 32 Vu;
* p4: 1 Vu) a count-limited bisection (14 halvings of +-40 mV, 5 uV) finds
* the SIG difference at which the decision flips. The figure is
*   offset = (SIG difference at the SIG gates) - (REF difference at the REF
*            gates), both read just before P2, at the trip point, in mV,
* signed: positive means the SIG difference must exceed the REF difference by
* that much for OUTP to go high. A run is one mismatch sample (--samples N).
.include ../cells/comparator.spice
.include ../cells/dreg.spice

.param vu=15.625m vcm=0.6 rin=10k
.param kref=0 din=0

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vclk clk 0 pwl(0 0 9.333n 0 9.383n {vdd} 12.333n {vdd} 12.383n 0
+ 15.333n 0 15.383n {vdd} 18.333n {vdd} 18.383n 0
+ 21.333n 0 21.383n {vdd} 24.333n {vdd} 24.383n 0
+ 27.333n 0 27.383n {vdd} 30.333n {vdd} 30.383n 0)

vinp inp_s 0 {vcm + (kref*vu + din)/2}
vinn inn_s 0 {vcm - (kref*vu + din)/2}
vrefp refp_s 0 {vcm + kref*vu/2}
vrefn refn_s 0 {vcm - kref*vu/2}
rinp inp_s inp {rin}
rinn inn_s inn {rin}
rrefp refp_s refp {rin}
rrefn refn_s refn {rin}
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

xdut inp inn refp refn clk outp outn vdd 0 comparator

* load: four set-only registers on each output, as in the ADC: register i
* is enabled by Pi alone, and all are reset once per conversion, before P1
* (RSTB low from 1 to 8 ns). Their EN and RSTB come from their own sources,
* so that the CLK power is the comparator's alone.
ven1 en1 0 pwl(0 0 9.333n 0 9.383n {vdd} 12.333n {vdd} 12.383n 0)
ven2 en2 0 pwl(0 0 15.333n 0 15.383n {vdd} 18.333n {vdd} 18.383n 0)
ven3 en3 0 pwl(0 0 21.333n 0 21.383n {vdd} 24.333n {vdd} 24.383n 0)
ven4 en4 0 pwl(0 0 27.333n 0 27.383n {vdd} 30.333n {vdd} 30.383n 0)
vrstb rstb 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 8n 0 8.05n {vdd})
xlp1 outp en1 rstb qp1 vddl 0 dreg
xlp2 outp en2 rstb qp2 vddl 0 dreg
xlp3 outp en3 rstb qp3 vddl 0 dreg
xlp4 outp en4 rstb qp4 vddl 0 dreg
xln1 outn en1 rstb qn1 vddl 0 dreg
xln2 outn en2 rstb qn2 vddl 0 dreg
xln3 outn en3 rstb qn3 vddl 0 dreg
xln4 outn en4 rstb qn4 vddl 0 dreg
cqp1 qp1 0 10f
cqp2 qp2 0 10f
cqp3 qp3 0 10f
cqp4 qp4 0 10f
cqn1 qn1 0 10f
cqn2 qn2 0 10f
cqn3 qn3 0 10f
cqn4 qn4 0 10f

.control
set num_threads=1
setplot const
set steps = ( mid p1 p4 )
set krs = ( 0 32 1 )
let j = 0
let atedge = 0
foreach st $steps
  let j = j + 1
  set kk = $krs[$&j]
  alterparam kref = $kk
  let lo = -0.04
  let hi = 0.04
  repeat 14
    let x = (const.lo + const.hi)/2
    alterparam din = $&x
    reset
    tran 20p 18.25n
    let up = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    if up gt 0
      let const.hi = const.x
    else
      let const.lo = const.x
    end
  end
  let x = (const.lo + const.hi)/2
  alterparam din = $&x
  reset
  tran 20p 18.25n
  let vsig = v(inp) - v(inn)
  let vref = v(refp) - v(refn)
  meas tran sig_gate find vsig at=15.3n
  meas tran ref_gate find vref at=15.3n
  let off = (sig_gate - ref_gate)*1e3
  echo offset_{$st}_mv = $&off
  let edge = (abs(const.x) gt 0.0399)
  let const.atedge = const.atedge + edge
end
echo offset_at_search_edge = $&const.atedge
.endc
.end
