* SAR7 comparator offsets at the REF-DAC steps, referred to the SIG inputs
.include "../cells/sar7.spice"
.include "sar7_sources.inc"

* FRONT END
* The converter's comparator environment: the SIG buses carry all three
* comparators with four registers on every output, the REF buses carry the
* REF-DAC with its bootstrapped reset, its isolation cell and the clocked
* dummy. Only the SIG-DAC is reduced, to one 3 pF top plate a side sampled
* through the bootstrapped switch and moved by its bottom plate from 50 ohm.
xpl p0 p1 p2 p3 p4 clkc smp smpb rst rstb iso isob drv drvb en1 en2 en3 en4 s20 s20b s8 s8b s3 s3b s1 s1b vdd_pin 0 phase_logic
xvcm vref_pin vcm 0 vcm_divider
xmid mid vcm rst rstb vdd_pin 0 mid_reference
xdref1 vref_pin 0 decap
xdref2 vref_pin 0 decap
xdref3 vref_pin 0 decap
xdref4 vref_pin 0 decap
xddd1 vdd_pin 0 decap
xddd2 vdd_pin 0 decap

* The divider settles through 50 ns, so from the operating point VCM would
* start 20 mV high and the first conversion would see a REF common mode that
* the converter never sees. VCM starts at VREF/2, its level when the resets
* open in steady state.
.ic v(vcm)=0.6

* REF SIDE
xref rtopp rtopn s20 s20b s8 s8b s3 s3b s1 s1b vref_pin vdd_pin 0 refdac
xbrp vcm rtopp smp vdd_pin 0 bootstrap_switch
xbrn vcm rtopn smp vdd_pin 0 bootstrap_switch
xisor rtopp rtopn refp refn vcm iso rst rstb vdd_pin 0 cmp_isolation

* SIG SIDE
* The bottom-plate levels are rewritten between runs with alter.
vinp vinp_src 0 {vref/2}
vinn vinn_src 0 {vref/2}
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xbsp vinp topp smp vdd_pin 0 bootstrap_switch
xbsn vinn topn smp vdd_pin 0 bootstrap_switch
xcp topp drive_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcn topn drive_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
vdp source_p 0 pwl(0 0.6 1n 0.6)
vdn source_n 0 pwl(0 0.6 1n 0.6)
rdp source_p drive_p 50
rdn source_n drive_n 50
xiso topp topn cmpp cmpn vcm iso rst rstb vdd_pin 0 cmp_isolation

* COMPARATORS
xcmph cmpp cmpn refp refn clkc high_p high_n vdd_pin 0 comparator
xcmpm cmpp cmpn mid mid clkc mid_p mid_n vdd_pin 0 comparator
xcmpl cmpp cmpn refn refp clkc low_p low_n vdd_pin 0 comparator
xcmpd refp refn vcm vcm clkc dummy_p dummy_n vdd_pin 0 comparator

* REGISTERS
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SEARCHES
* 0 CMP_HIGH at P1, 1 CMP_LOW at P1, 2 CMP_HIGH at P4, 3 CMP_LOW at P4,
* 4 CMP_MID at P3. The front end holds one residue a phase, so the searches
* run in two sets of runs: set 1 places the residue for 0, 4 and 3 at P1, P3
* and P4, set 2 for 1 and 2 at P1 and P4. CMP_MID is read at P3, where its
* neighbours' REF pairs sit at +-4 Vu, mirror images about its zero
* threshold as at P4.
let member = vector(5)*0
let member[0] = 1
let member[3] = 1
let member[4] = 1
let late_phase = vector(5)*0 + 1
let late_phase[0] = 0
let late_phase[1] = 0

* Starting drives put each net input near its nominal trip at tt. The gain
* from drive to gates is read on every run from the P1 drive.
let drive = vector(5)*0
let drive[0] = 0.5537
let drive[1] = -0.5537
let drive[2] = 0.01662
let drive[3] = -0.01662
let drive[4] = 0.00054

* The trials are steered by the latch's own imbalance, OB less OA in mV when
* the mean of OA and OB has fallen by drop below VDD, which grows with the
* net input. At P3 and P4 it is read early in the regeneration, where it is
* linear over +-10 mV. At P1 the kick moves the decision later, so it is read
* later. The latch drain and the latch act after it, so with mismatch its
* zero can lie about a millivolt from the trip, and only the decisions bound
* the offset. The nominal slopes are those read within 2 mV of the trips
* over the 30 samples at tt.
let drop = vector(5)*0 + 0.2
let drop[0] = 0.6
let drop[1] = 0.6
let slope = vector(5)*0 + 16
let slope[0] = 40
let slope[1] = 40

let runs = 10
let long_stop = 28.6n
let short_stop = 10.6n
let limit = 0.4
let range = 40
let rows = 3*runs*2
let trial_search = vector(rows)*0
let trial_net = vector(rows)*0
let trial_above = vector(rows)*0
let row = 0

let set_number = 1
dowhile set_number le 2
  let count = vector(5)*0
  let lo = vector(5)*0
  let hi = vector(5)*0
  let lo_seen = vector(5)*0
  let hi_seen = vector(5)*0
  let done = vector(5)*0
  let start = vector(5)*0
  let last_net = vector(5)*0
  let last_steer = vector(5)*0
  let last_above = vector(5)*0
  let stuck = vector(5)*0
  let run = 0
  dowhile run lt runs
    * Once the P3 and P4 searches of the set are done, a run stops after P1.
    let active = member*(1 - done)
    let long = mean(active*late_phase) gt 0
    if long
      let stop = long_stop
    else
      let stop = short_stop
    end

    * BOTTOM PLATES
    * residue placed after track, then moved after P1 and after P3
    if set_number eq 1
      let level1 = drive[0]/2
      let level3 = drive[4]/2
      let level4 = drive[3]/2
    else
      let level1 = drive[1]/2
      let level3 = drive[2]/2
      let level4 = drive[2]/2
    end
    let p1_high = 0.6 + level1
    let p1_low = 0.6 - level1
    let p3_high = 0.6 + level3
    let p3_low = 0.6 - level3
    let p4_high = 0.6 + level4
    let p4_low = 0.6 - level4
    alter @vdp[pwl] = [ 0 0.6 8n 0.6 8.3n $&p1_high 12.5n $&p1_high 13.5n $&p3_high 24.6n $&p3_high 25.6n $&p4_high ]
    alter @vdn[pwl] = [ 0 0.6 8n 0.6 8.3n $&p1_low 12.5n $&p1_low 13.5n $&p3_low 24.6n $&p3_low 25.6n $&p4_low ]

    save v(vdd_pin) v(clkc) v(cmpp) v(cmpn) v(refp) v(refn)
    save v(high_p) v(high_n) v(low_p) v(low_n) v(mid_p) v(mid_n)
    save v(xcmph.oa) v(xcmph.ob) v(xcmpl.oa) v(xcmpl.ob) v(xcmpm.oa) v(xcmpm.ob)
    tran 50p $&stop 0 50p
    let last = length(time) - 1
    let end_time = time[last]
    if end_time lt stop - 1p
      echo ERROR: run $&run of set $&set_number stopped at $&end_time s
      quit 1
    end

    * EDGES
    * CLKC at 10 % of VDD for the nets, at half VDD for the decisions
    let supply = v(vdd_pin)[0]
    let tenth = 0.1*supply
    let half = 0.5*supply
    let sig = v(cmpp) - v(cmpn)
    let ref = v(refp) - v(refn)
    let high_out = v(high_p) - v(high_n)
    let low_out = v(low_p) - v(low_n)
    let mid_out = v(mid_p) - v(mid_n)
    let high_mean = (v(xcmph.oa) + v(xcmph.ob))/2
    let low_mean = (v(xcmpl.oa) + v(xcmpl.ob))/2
    let mid_mean = (v(xcmpm.oa) + v(xcmpm.ob))/2
    let high_apart = 1000*(v(xcmph.ob) - v(xcmph.oa))
    let low_apart = 1000*(v(xcmpl.ob) - v(xcmpl.oa))
    let mid_apart = 1000*(v(xcmpm.ob) - v(xcmpm.oa))
    let level = supply - drop
    let net = vector(5)*0
    let out = vector(5)*0
    let steer = vector(5)*0

    * P1
    meas tran edge1 when v(clkc)=$&tenth rise=1
    meas tran clock1 when v(clkc)=$&half rise=1
    meas tran sig1 find sig at=edge1
    meas tran ref1 find ref at=edge1
    let read1 = clock1 + 0.8n
    meas tran out0 find high_out at=read1
    meas tran out1 find low_out at=read1
    let early0 = level[0]
    let early1 = level[1]
    meas tran at0 when high_mean=$&early0 fall=1 td=clock1
    meas tran at1 when low_mean=$&early1 fall=1 td=clock1
    meas tran steer0 find high_apart at=at0
    meas tran steer1 find low_apart at=at1
    let net[0] = 1000*(sig1 - ref1)
    let net[1] = 1000*(sig1 + ref1)
    let out[0] = out0
    let out[1] = out1
    let steer[0] = steer0
    let steer[1] = steer1

    * P3 AND P4
    if long
      meas tran edge3 when v(clkc)=$&tenth rise=3
      meas tran edge4 when v(clkc)=$&tenth rise=4
      meas tran clock3 when v(clkc)=$&half rise=3
      meas tran clock4 when v(clkc)=$&half rise=4
      meas tran sig3 find sig at=edge3
      meas tran sig4 find sig at=edge4
      meas tran ref4 find ref at=edge4
      let read3 = clock3 + 0.8n
      let read4 = clock4 + 0.8n
      meas tran out2 find high_out at=read4
      meas tran out3 find low_out at=read4
      meas tran out4 find mid_out at=read3
      let early2 = level[2]
      let early3 = level[3]
      let early4 = level[4]
      meas tran at2 when high_mean=$&early2 fall=1 td=clock4
      meas tran at3 when low_mean=$&early3 fall=1 td=clock4
      meas tran at4 when mid_mean=$&early4 fall=1 td=clock3
      meas tran steer2 find high_apart at=at2
      meas tran steer3 find low_apart at=at3
      meas tran steer4 find mid_apart at=at4
      let net[2] = 1000*(sig4 - ref4)
      let net[3] = 1000*(sig4 + ref4)
      let net[4] = 1000*sig3
      let out[2] = out2
      let out[3] = out3
      let out[4] = out4
      let steer[2] = steer2
      let steer[3] = steer3
      let steer[4] = steer4
    end

    * DECISIONS
    * read 0.8 ns after the edge, when the output pair must have parted
    let undecided = active*(abs(out) lt half)
    if mean(undecided) gt 0
      echo ERROR: run $&run of set $&set_number left a comparator undecided 0.8 ns after its edge
      quit 1
    end
    let above = out gt 0

    * RECORD
    let k = 0
    dowhile k lt 5
      if active[k] gt 0.5
        let trial_search[row] = k
        let trial_net[row] = net[k]
        let trial_above[row] = above[k]
        let row = row + 1
      end
      let k = k + 1
    end
    echo set $&set_number run $&run active $&active net $&net mV above $&above imbalance $&steer mV

    * BRACKET
    let take_hi = active*above*((1 - hi_seen) + hi_seen*(net lt hi))
    let take_lo = active*(1 - above)*((1 - lo_seen) + lo_seen*(net gt lo))
    let hi = take_hi*net + (1 - take_hi)*hi
    let hi_seen = hi_seen + take_hi*(1 - hi_seen)
    let lo = take_lo*net + (1 - take_lo)*lo
    let lo_seen = lo_seen + take_lo*(1 - lo_seen)
    let both = lo_seen*hi_seen
    let done = both*(hi - lo le limit)
    if mean(member*(1 - done)) lt 0.1
      destroy $curplot
      break
    end

    * NEXT TRIAL
    * A secant through the last two trials (the nominal slope on the first)
    * estimates the trip. Until the trip is bracketed, the trial steps 15 %
    * of the way and 0.4 mV beyond the estimate, so that it lands on the far
    * side, and the step doubles with every trial that lands on the same side
    * as the one before, up to 40 mV from the start. The latch drain acts after
    * the imbalance is read, so the estimate can miss by a millivolt or more.
    * Inside a bracket the estimate is
    * kept a sixth of the bracket, and at least 0.38 mV, from either bound, so
    * that a trial next to a bound can close the bracket at once. Brackets
    * narrower than 0.76 mV are halved.
    if run eq 0
      let start = net
    end
    let count = count + active
    let same = (count gt 1)*(above eq last_above)
    let stuck = same*(stuck + 1)
    let moved = net - last_net
    let usable = (count gt 1)*(abs(moved) gt 0.01)
    let secant = (steer - last_steer)/(moved + (1 - usable))
    let fit = usable*(secant gt 0)
    let rate = fit*secant + (1 - fit)*slope
    let estimate = net - steer/rate
    let across = (1 - above) - above
    let agrees = (estimate - net)*across gt 0
    let estimate = agrees*estimate + (1 - agrees)*net

    let outside = estimate + across*(0.15*abs(estimate - net) + 0.4)*2^stuck
    let floor = start - range
    let ceiling = start + range
    let outside = outside*(outside gt floor) + floor*(outside le floor)
    let outside = outside*(outside lt ceiling) + ceiling*(outside ge ceiling)

    let margin = (hi - lo)/6
    let margin = margin*(margin gt 0.38) + 0.38*(margin le 0.38)
    let floor = lo + margin
    let ceiling = hi - margin
    let inner = estimate*(estimate gt floor) + floor*(estimate le floor)
    let inner = inner*(inner lt ceiling) + ceiling*(inner ge ceiling)
    let wide = (hi - lo) gt 0.76
    let inner = wide*inner + (1 - wide)*(lo + hi)/2

    let target = both*inner + (1 - both)*outside
    if set_number eq 1
      let gain = sig1/drive[0]
    else
      let gain = sig1/drive[1]
    end
    let drive = drive + active*(1 - done)*(target - net)/(1000*gain)
    let last_net = active*net + (1 - active)*last_net
    let last_steer = active*steer + (1 - active)*last_steer
    let last_above = active*above + (1 - active)*last_above
    destroy $curplot
    let run = run + 1
  end

  let member = 1 - member
  let set_number = set_number + 1
end

* TRIALS
setplot new
let trial = vector(row)
setscale trial
let search = trial_search[0,row - 1]
let net_mv = trial_net[0,row - 1]
let above = trial_above[0,row - 1]
wrdata trials.dat search net_mv above
.endc
.end
