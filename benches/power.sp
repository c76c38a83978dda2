* SAR7 power from VDD and VREF, full-scale sine at 30 MS/s
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* -0.5 dBFS at 5/16 of the sample rate, so the 16 conversions hit 16 phases
.param famp={0.944*vref/2}
vinp_src vinp_s 0 sin({vref/2} {famp} {5/(16*tconv)} 0)
vinn_src vinn_s 0 sin({vref/2} {-famp} {5/(16*tconv)} 0)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.tran 50p {17*tconv} 0 50p

* AVERAGES, conversion 0 discarded
.meas tran ivdd avg i(vvdd) from={tconv} to={17*tconv}
.meas tran ivref avg i(vvref) from={tconv} to={17*tconv}
.meas tran vdd_mw param='-1000*ivdd*vdd'
.meas tran vref_mw param='-1000*ivref*vref'
.meas tran total_mw param='vdd_mw + vref_mw'

.control
set num_threads=1
.endc
.end
