* bootstrap switch on-resistance, pedestal, settling, droop, turn-off and stress

* SUPPLY
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vvcm vcm_src 0 {vref/2}
rvcm vcm_src vcm 50

* PHASES
* SMP and ISO come through inv_4 buffers, so the sources are inverted. Track is 7.33 ns.
* ISO rises 0.6 ns after SMP falls and falls 0.5 ns before the next track. The holds of
* conversions 4 and 5 are stretched to 29 ns so that the 25 ns droop window opens after
* the isolation switch has boosted.
vsmp smp_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 9.33n 0 9.43n {vdd}
+ 35.333n {vdd} 35.433n 0 42.663n 0 42.763n {vdd} 68.667n {vdd} 68.767n 0 75.997n 0 76.097n {vdd}
+ 102n {vdd} 102.1n 0 109.33n 0 109.43n {vdd} 135.333n {vdd} 135.433n 0 142.663n 0 142.763n {vdd}
+ 171.663n {vdd} 171.763n 0 178.993n 0 179.093n {vdd} 207.993n {vdd} 208.093n 0 215.323n 0 215.423n {vdd})
rsmp smp_src smp_in 50
xbsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4

viso iso_src 0 pwl(0 {vdd} 9.93n {vdd} 10.03n 0 34.733n 0 34.833n {vdd}
+ 43.263n {vdd} 43.363n 0 68.067n 0 68.167n {vdd} 76.597n {vdd} 76.697n 0 101.4n 0 101.5n {vdd}
+ 109.93n {vdd} 110.03n 0 134.733n 0 134.833n {vdd} 143.263n {vdd} 143.363n 0 171.063n 0 171.163n {vdd}
+ 179.593n {vdd} 179.693n 0 207.393n 0 207.493n {vdd} 215.923n {vdd} 216.023n 0)
riso iso_src iso_in 50
xbiso iso_in 0 0 vdd vdd iso sky130_fd_sc_hd__inv_4

* INPUT
* one setting a conversion: warm-up at 0.6, ramps of 0.1 V/ns ending at 0.1, 0.6 and 1.1
* for on-resistance, full-scale steps down and up with the far rail on the input in hold,
* and a step down from 1.1 to 0.85, where the unboosted lead conducts least
vin in_src 0 pwl(0 0.6 34.883n 0.6 34.983n 0.35 36.383n 0.35 38.883n 0.1
+ 68.217n 0.1 68.317n 0.35 69.717n 0.35 72.217n 0.6
+ 101.55n 0.6 101.65n 0.85 103.05n 0.85 105.55n 1.1
+ 134.883n 1.1 134.983n 0.1 143.163n 0.1 143.263n 1.2
+ 171.213n 1.2 171.313n 1.1 179.493n 1.1 179.593n 0
+ 207.693n 0 207.793n 0.85)
rin in_src vin 50

* SAMPLING SWITCH AND SIG-DAC TOP PLATE
xsmp vin top smp vdd 0 bootstrap_switch
vprobe top top_cap 0
xtop top_cap 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50

* ISOLATION SWITCH AND COMPARATOR BUS
* three lvt gates of 7.4 um2 stand for the comparators' SIG inputs, about 150 fF
xiso bus top iso vdd 0 bootstrap_switch lead=0.15 lead_w=3
xg1 0 bus 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.5 l=1.35 ad=1.6 as=1.6 pd=11.58 ps=11.58
xg2 0 bus 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.5 l=1.35 ad=1.6 as=1.6 pd=11.58 ps=11.58
xg3 0 bus 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.5 l=1.35 ad=1.6 as=1.6 pd=11.58 ps=11.58

* VCM RESET
* the cell in its reset use, clocked by SMP, returns the bus to VCM in track
xrst vcm bus smp vdd 0 bootstrap_switch

.tran 5p 241.3n 0 10p
.save v(vdd) v(vin) v(in_src) v(top) v(bus) v(vcm) v(smp) v(iso) i(vprobe) i(vsup)
.save v(xsmp.ckb) v(xsmp.ck) v(xsmp.d1) v(xsmp.nd1) v(xsmp.ckearly) v(xsmp.d3) v(xsmp.ckdel) v(xsmp.ckdelb) v(xsmp.bst) v(xsmp.bstb)
.save v(xsmp.tgp) v(xsmp.tgn) v(xsmp.ckdis) v(xsmp.dis) v(xsmp.g)
.save v(xsmp.bt) v(xsmp.bb) v(xsmp.a) v(xsmp.hold)
.save v(xiso.ckb) v(xiso.ck) v(xiso.d1) v(xiso.nd1) v(xiso.ckearly) v(xiso.d3) v(xiso.ckdel) v(xiso.ckdelb) v(xiso.bst) v(xiso.bstb)
.save v(xiso.tgp) v(xiso.tgn) v(xiso.ckdis) v(xiso.dis) v(xiso.g)
.save v(xiso.bt) v(xiso.bb) v(xiso.a) v(xiso.hold)
.save v(xrst.ckb) v(xrst.ck) v(xrst.d1) v(xrst.nd1) v(xrst.ckearly) v(xrst.d3) v(xrst.ckdel) v(xrst.ckdelb) v(xrst.bst) v(xrst.bstb)
.save v(xrst.tgp) v(xrst.tgn) v(xrst.ckdis) v(xrst.dis) v(xrst.g)
.save v(xrst.bt) v(xrst.bb) v(xrst.a) v(xrst.hold)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* ON-RESISTANCE near the end of each ramp
let vds = v(vin) - v(top)
meas tran vds_01 find vds at=38.783n
meas tran ids_01 find i(vprobe) at=38.783n
meas tran vds_06 find vds at=72.117n
meas tran ids_06 find i(vprobe) at=72.117n
meas tran vds_11 find vds at=105.45n
meas tran ids_11 find i(vprobe) at=105.45n
let ron_01_ohm = vds_01/ids_01
let ron_06_ohm = vds_06/ids_06
let ron_11_ohm = vds_11/ids_11

* PEDESTAL
* held value before ISO rises, against the settled input
meas tran held_01 find v(top) at=43.163n
meas tran source_01 find v(vin) at=42.663n
meas tran held_06 find v(top) at=76.497n
meas tran source_06 find v(vin) at=75.997n
meas tran held_11 find v(top) at=109.83n
meas tran source_11 find v(vin) at=109.33n
let pedestal_01_mv = 1e3*(held_01 - source_01)
let pedestal_06_mv = 1e3*(held_06 - source_06)
let pedestal_11_mv = 1e3*(held_11 - source_11)

* SETTLING of the full-scale steps at the end of track
let lag = v(in_src) - v(top)
meas tran lag_down find lag at=142.713n
meas tran lag_up find lag at=179.043n
let settle_down_mv = 1e3*lag_down
let settle_up_mv = 1e3*lag_up

* HOLD DROOP over 25 ns, input at the far rail
meas tran start_low find v(top) at=145.963n
meas tran end_low find v(top) at=170.963n
meas tran start_high find v(top) at=182.293n
meas tran end_high find v(top) at=207.293n
let droop_low_mv = 1e3*(end_low - start_low)
let droop_high_mv = 1e3*(end_high - start_high)

* ISOLATION
* bus against the top plate at the end of the conversion
meas tran bus_06 find v(bus) at=101.3n
meas tran top_06 find v(top) at=101.3n
let bus_error_mv = 1e3*(bus_06 - top_06)

* TURN-OFF
* SMP crossing half supply to the boosted gate within 0.4 V of the input
let half_vdd = v(vdd)[0]/2
meas tran toff_01 trig v(smp) val=$&half_vdd td=42n fall=1 targ v(xsmp.g) val=0.5 td=42n fall=1
meas tran toff_06 trig v(smp) val=$&half_vdd td=75n fall=1 targ v(xsmp.g) val=1.0 td=75n fall=1
meas tran toff_11 trig v(smp) val=$&half_vdd td=108n fall=1 targ v(xsmp.g) val=1.5 td=108n fall=1
let toff_01_ps = 1e12*toff_01
let toff_06_ps = 1e12*toff_06
let toff_11_ps = 1e12*toff_11

* LEAD
* SMP rising to the gate passing VDD, once the boost has begun
let boost_level = v(vdd)[0] + 0.2
meas tran lead trig v(smp) val=$&half_vdd td=101n rise=1 targ v(xsmp.g) val=$&boost_level td=101n rise=1
let lead_ps = 1e12*lead

* SUPPLY POWER over three conversions, three cells
meas tran supply_current avg i(vsup) from=35.333n to=135.333n
let supply_uw = -1e6*supply_current*v(vdd)[0]

print ron_01_ohm ron_06_ohm ron_11_ohm
print pedestal_01_mv pedestal_06_mv pedestal_11_mv
print settle_down_mv settle_up_mv droop_low_mv droop_high_mv bus_error_mv
print toff_01_ps toff_06_ps toff_11_ps lead_ps supply_uw
print ron_01_ohm ron_06_ohm ron_11_ohm pedestal_01_mv pedestal_06_mv pedestal_11_mv droop_low_mv droop_high_mv > figures.txt

* STRESS, terminal voltages of the three cells for the post script
wrdata stress.dat v(vdd) v(vin) v(top) v(bus) v(vcm) v(smp) v(iso)
+ v(xsmp.ckb) v(xsmp.ck) v(xsmp.d1) v(xsmp.nd1) v(xsmp.ckearly) v(xsmp.d3) v(xsmp.ckdel) v(xsmp.ckdelb) v(xsmp.bst) v(xsmp.bstb)
+ v(xsmp.tgp) v(xsmp.tgn) v(xsmp.ckdis) v(xsmp.dis) v(xsmp.g)
+ v(xsmp.bt) v(xsmp.bb) v(xsmp.a) v(xsmp.hold)
+ v(xiso.ckb) v(xiso.ck) v(xiso.d1) v(xiso.nd1) v(xiso.ckearly) v(xiso.d3) v(xiso.ckdel) v(xiso.ckdelb) v(xiso.bst) v(xiso.bstb)
+ v(xiso.tgp) v(xiso.tgn) v(xiso.ckdis) v(xiso.dis) v(xiso.g)
+ v(xiso.bt) v(xiso.bb) v(xiso.a) v(xiso.hold)
+ v(xrst.ckb) v(xrst.ck) v(xrst.d1) v(xrst.nd1) v(xrst.ckearly) v(xrst.d3) v(xrst.ckdel) v(xrst.ckdelb) v(xrst.bst) v(xrst.bstb)
+ v(xrst.tgp) v(xrst.tgn) v(xrst.ckdis) v(xrst.dis) v(xrst.g)
+ v(xrst.bt) v(xrst.bb) v(xrst.a) v(xrst.hold)
.endc
.end
