* bootstrap switch on-resistance, settling, pedestal, droop and stress

* SUPPLY
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5

* CLOCK, P0 timing: 7.33 ns track in 33.33 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 7.23n 33.3333n)
rclk clk_src clk 50

* INPUT
* one setting a conversion: warm-up at 0.6, ramps of 0.1 V/ns ending at 0.1, 0.6 and 1.1 for
* on-resistance, full-scale steps down and up, and in the last two holds a swing to the far rail
* 0.3 ns after the clock falls, for droop
vin in_src 0 pwl(0 0.6 34.883n 0.6 34.983n 0.35 36.383n 0.35 38.883n 0.1
+ 68.217n 0.1 68.317n 0.35 69.717n 0.35 72.217n 0.6
+ 101.550n 0.6 101.650n 0.85 103.050n 0.85 105.550n 1.1
+ 134.883n 1.1 134.983n 0.1 143.013n 0.1 143.113n 1.2
+ 168.217n 1.2 168.317n 1.1 176.347n 1.1 176.447n 0.0)
rin in_src vin 50

* SWITCH AND SIG-DAC LOAD
xdut vin vout clk vdd 0 bootstrap_switch
vprobe vout top 0
xload top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50

.tran 10p 202n 0 50p
.save v(vin) v(vout) v(in_src) v(clk) i(vprobe) v(vdd) i(vsup)
.save v(xdut.g) v(xdut.bt) v(xdut.bb) v(xdut.a) v(xdut.ck) v(xdut.ckb)

.control
set num_threads=1
run

* ON-RESISTANCE, near the end of each ramp
let vds = v(vin) - v(vout)
meas tran vds_01 find vds at=38.783n
meas tran ids_01 find i(vprobe) at=38.783n
meas tran vds_06 find vds at=72.117n
meas tran ids_06 find i(vprobe) at=72.117n
meas tran vds_11 find vds at=105.450n
meas tran ids_11 find i(vprobe) at=105.450n
let boost = v(xdut.g) - v(vin)
meas tran boost_01_v find boost at=40n
meas tran boost_11_v find boost at=107n
let ron_01_ohm = vds_01/ids_01
let ron_06_ohm = vds_06/ids_06
let ron_11_ohm = vds_11/ids_11
let larger = (ron_01_ohm + ron_06_ohm + abs(ron_01_ohm - ron_06_ohm))/2
let ron_max_ohm = (larger + ron_11_ohm + abs(larger - ron_11_ohm))/2
print ron_01_ohm ron_06_ohm ron_11_ohm ron_max_ohm

* PEDESTAL, held value 1 ns after the clock falls against the settled input
meas tran held_01 find v(vout) at=43.713n
meas tran src_01 find v(vin) at=42.663n
meas tran held_06 find v(vout) at=77.047n
meas tran src_06 find v(vin) at=75.997n
meas tran held_11 find v(vout) at=110.380n
meas tran src_11 find v(vin) at=109.330n
let pedestal_01_mv = 1e3*(held_01 - src_01)
let pedestal_06_mv = 1e3*(held_06 - src_06)
let pedestal_11_mv = 1e3*(held_11 - src_11)
let larger = (pedestal_01_mv + pedestal_06_mv + abs(pedestal_01_mv - pedestal_06_mv))/2
let smaller = (pedestal_01_mv + pedestal_06_mv - abs(pedestal_01_mv - pedestal_06_mv))/2
let largest = (larger + pedestal_11_mv + abs(larger - pedestal_11_mv))/2
let smallest = (smaller + pedestal_11_mv - abs(smaller - pedestal_11_mv))/2
let pedestal_spread_mv = largest - smallest
print pedestal_01_mv pedestal_06_mv pedestal_11_mv pedestal_spread_mv

* SETTLING of full-scale steps at the end of track
let lag = v(in_src) - v(vout)
meas tran err_down find lag at=142.713n
meas tran err_up find lag at=176.047n
let settle_down_mv = 1e3*abs(err_down)
let settle_up_mv = 1e3*abs(err_up)
let settle_mv = (settle_down_mv + settle_up_mv + abs(settle_down_mv - settle_up_mv))/2
* one LSB single-ended is 18.75 mV / 2
let settle_lsb = settle_mv/9.375
print settle_down_mv settle_up_mv settle_mv settle_lsb

* HOLD DROOP over 25 ns, input swung to the far rail
meas tran start_low find v(vout) at=143.163n
meas tran end_low find v(vout) at=168.163n
meas tran start_high find v(vout) at=176.497n
meas tran end_high find v(vout) at=201.497n
let droop_low_mv = 1e3*(end_low - start_low)
let droop_high_mv = 1e3*(end_high - start_high)
let droop_mv = (abs(droop_low_mv) + abs(droop_high_mv) + abs(abs(droop_low_mv) - abs(droop_high_mv)))/2
print droop_low_mv droop_high_mv droop_mv

* TURN-OFF, clock fall to gate within 0.2 V of the input
let half_vdd = v(vdd)[0]/2
* a missed edge leaves 1 s, which no limit passes
let toff_01 = 1
let toff_11 = 1
meas tran toff_01 trig v(clk) val=$&half_vdd td=42n fall=1 targ v(xdut.g) val=0.3 td=42n fall=1
meas tran toff_11 trig v(clk) val=$&half_vdd td=109n fall=1 targ v(xdut.g) val=1.3 td=109n fall=1
let toff_01_ps = 1e12*toff_01
let toff_11_ps = 1e12*toff_11
print toff_01_ps toff_11_ps

* SUPPLY POWER over three conversions
let supply = v(vdd)
meas tran supply_current avg i(vsup) from=35.383n to=135.383n
let supply_uw = -1e6*supply_current*supply[0]
print supply_uw

* STRESS
* gate oxide of every device (the sampling switch's gate to VOUT apart, which follows the
* input step at the start of track), drain-source of every device, and well and n+ junctions
let vg = v(xdut.g)
let vbt = v(xdut.bt)
let vbb = v(xdut.bb)
let va = v(xdut.a)
let vck = v(xdut.ck)
let vckb = v(xdut.ckb)
let vclk = v(clk)
let stress_main_gs_v = vecmax(abs(vg - v(vin)))
let stress_main_gd_v = vecmax(abs(vg - v(vout)))
let stress_cap_v = vecmax(abs(vbt - vbb))

let worst = stress_cap_v
let pair = vecmax(abs(vclk - vckb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vclk - supply))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vclk))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vckb - vck))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vckb - supply))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vckb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = stress_main_gs_v
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vg - vbt))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vg - supply))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vckb - vbb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(va - vg))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(va - vbt))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vg - vbb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vck - va))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vck - supply))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vck - vbb))
let worst = (worst + pair + abs(worst - pair))/2
let stress_gate_v = worst
let stress_gate_over_vdd = worst/supply[0]

let worst = vecmax(abs(v(vout) - v(vin)))
let pair = vecmax(abs(vckb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(supply - vckb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vck))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(supply - vck))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vbt - supply))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vbb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vbt - vg))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vbb - v(vin)))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(supply - va))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(va - vbb))
let worst = (worst + pair + abs(worst - pair))/2
let pair = vecmax(abs(vg - vck))
let worst = (worst + pair + abs(worst - pair))/2
let stress_vds_v = worst
let stress_vds_over_vdd = worst/supply[0]

let junction_max_v = (vecmax(vbt) + vecmax(vg) + abs(vecmax(vbt) - vecmax(vg)))/2
print stress_main_gs_v stress_main_gd_v stress_cap_v stress_gate_v stress_gate_over_vdd
print stress_vds_v stress_vds_over_vdd junction_max_v
.endc
.end
