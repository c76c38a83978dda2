* comparator: decision time against input, memory, undecided state, power at 30 MS/s
* One comparator with its real load (four set-only dynamic registers on each
* output, EN and RSTB on CLK). SIG and REF gates sit on about 3 pF of MIM each,
* fed through rin = 10 k from the bench sources, so the kickback charge stays
* on them through a decision, as on the DAC nodes. CLK is the ADC's: P1..P4 at
* 9.33 + 6(i-1) ns, 3 ns high, in a 33.33 ns conversion, 50 ps edges.
* Each case is read on P2 (one evaluation and one reset before it).
*   kref: REF difference in Vu (32 = the P1 step, 1 = the P4 step, 0 = VCM)
*   din : SIG difference minus REF difference, in V (the comparator's input)
*   dpre: added to the SIG difference until 13 ns, so P1 sees din + dpre
*         (memory cases, with rin = 50 so that the step settles before P2)
* Figures: decision_<case>_ns (CLK 50% to the rising output's 50%),
* decision_1vu_ns (worst 1 Vu case), wrong_decisions (count, must be 0),
* undecided_out_v (higher output with CLK high and the latch held at its
* metastable point, DC; must read low), kick_sig_mv (largest change of the
* SIG gate difference during P2, 1 Vu at P4), power_uw (VDD of the comparator,
* one conversion of four decisions at 30 MS/s), clk_power_uw (what a CMOS
* clock driver would draw for the CLK pin: the charge into it on a rising
* edge, times VDD, four times a conversion; an ideal source gets it back).
.include ../cells/comparator.spice
.include ../cells/dreg.spice

.param vu=15.625m vcm=0.6 rin=10k
.param kref=32 din=15.625m dpre=0

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vclk clk 0 pwl(0 0 9.333n 0 9.383n {vdd} 12.333n {vdd} 12.383n 0
+ 15.333n 0 15.383n {vdd} 18.333n {vdd} 18.383n 0
+ 21.333n 0 21.383n {vdd} 24.333n {vdd} 24.383n 0
+ 27.333n 0 27.383n {vdd} 30.333n {vdd} 30.383n 0)

* SIG and REF sources, each through rin onto about 3 pF
vinp inp_s 0 pwl(0 {vcm + (kref*vu + din + dpre)/2} 13n {vcm + (kref*vu + din + dpre)/2} 13.2n {vcm + (kref*vu + din)/2})
vinn inn_s 0 pwl(0 {vcm - (kref*vu + din + dpre)/2} 13n {vcm - (kref*vu + din + dpre)/2} 13.2n {vcm - (kref*vu + din)/2})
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

* either output rising marks the decision
bsum osum 0 v=v(outp)+v(outn)

* a second comparator held in evaluation with both sides balanced: its DC
* solution is the latch's symmetric (metastable) point; own supply
vmdd mvdd 0 {vdd}
vmin min 0 {vcm}
xmeta min min min min mvdd moutp moutn mvdd 0 comparator

.control
set num_threads=1
op
let vm = v(xmeta.oa)
let vo = v(moutp)
echo undecided_latch_v = $&vm
echo undecided_out_v = $&vo
setplot const

* case names, REF step (Vu), input (V), input before 13 ns (V), source resistance
set names = ( p1_0p2mv p1_1mv p1_1vu p1_m1vu p1_100mv p4_0p2mv p4_1mv p4_1vu p4_m1vu p4_100mv mid_1vu mid_m1vu mem_opp_0p3mv mem_same_0p3mv mem_opp_m0p3mv )
set krs   = ( 32 32 32 32 32 1 1 1 1 1 0 0 1 1 1 )
set dins  = ( 0.2m 1m 15.625m -15.625m 100m 0.2m 1m 15.625m -15.625m 100m 15.625m -15.625m 0.3m 0.3m -0.3m )
set dpres = ( 0 0 0 0 0 0 0 0 0 0 0 0 -0.1 0.1 0.1 )
set rins  = ( 10k 10k 10k 10k 10k 10k 10k 10k 10k 10k 10k 10k 50 50 50 )
set kicks = ( 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 )
let i = 0
let worst1vu = 0
let wrong = 0
let kick = 0
foreach nm $names
  let i = i + 1
  set kk = $krs[$&i]
  set dd = $dins[$&i]
  set dp = $dpres[$&i]
  set rr = $rins[$&i]
  set kf = $kicks[$&i]
  alterparam kref = $kk
  alterparam din = $dd
  alterparam dpre = $dp
  alterparam rin = $rr
  reset
  tran 5p 18.4n
  let vh = 0.5*v(vdd)[0]
  meas tran tclk when v(clk)=$&vh rise=2
  meas tran tout when v(osum)=$&vh rise=1 td=15.3n
  meas tran vop find v(outp) at=18.3n
  meas tran von find v(outn) at=18.3n
  let dec = (tout - tclk)*1e9
  echo decision_{$nm}_ns = $&dec
  let sgn = $dd
  let ok = ((vop - von)*sgn gt 0)
  let const.wrong = const.wrong + (1 - ok)
  let absd = abs(sgn)
  let is1vu = (absd gt 0.015) * (absd lt 0.016)
  let const.worst1vu = const.worst1vu + is1vu*(dec gt const.worst1vu)*(dec - const.worst1vu)
  if $kf gt 0
    let vsig = v(inp) - v(inn)
    meas tran sig0 find vsig at=15.3n
    meas tran sigmax max vsig from=15.3n to=18.3n
    meas tran sigmin min vsig from=15.3n to=18.3n
    let kup = abs(sigmax - sig0)
    let kdn = abs(sigmin - sig0)
    let const.kick = 1e3*(kup + (kdn gt kup)*(kdn - kup))
  end
end
echo decision_1vu_ns = $&const.worst1vu
echo wrong_decisions = $&const.wrong
echo kick_sig_mv = $&const.kick

* power: one conversion, four decisions, 30 MS/s
alterparam kref = 12
alterparam din = 15.625m
alterparam dpre = 0
alterparam rin = 10k
reset
tran 5p 34n
meas tran ivdd avg i(vdd) from=0.5n to=33.833n
meas tran qclk integ i(vclk) from=9.3n to=9.7n
let power_uw = -ivdd*v(vdd)[0]*1e6
let clk_power_uw = -qclk*v(vdd)[0]*4/33.333e-9*1e6
echo power_uw = $&power_uw
echo clk_power_uw = $&clk_power_uw
.endc
.end
