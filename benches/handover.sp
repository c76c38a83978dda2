* SAR7 hand-over between track and hold, non-overlap of the switch controls
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* VINP near ground is the slowest case for the bootstrapped gate to fall below threshold
vinp_src vinp_s 0 {vref/2 - 63.5*vref/128}
vinn_src vinn_s 0 {vref/2 + 63.5*vref/128}
rinp vinp_s vinp 50
rinn vinn_s vinn 50
bgate_p gate_over_vin 0 v=v(xdut.xbsp.g)-v(vinp)

.tran 20p {2*tconv + 3n} 0 20p

* TRACK ENDS, second conversion
.meas tran off_boot when v(gate_over_vin)=0.4 fall=1 from={tconv+7n}
.meas tran off_smp when v(xdut.smp)=0.4 fall=1 from={tconv+7n}
.meas tran off_smpb when v(xdut.smpb)={vdd-0.4} rise=1 from={tconv+7n}
.meas tran off_rst when v(xdut.rst)=0.4 fall=1 from={tconv+7n}
.meas tran off_rstb when v(xdut.rstb)={vdd-0.4} rise=1 from={tconv+7n}
.meas tran on_iso when v(xdut.iso)=0.4 rise=1 from={tconv+7n}
.meas tran on_isob when v(xdut.isob)={vdd-0.4} fall=1 from={tconv+7n}
.meas tran on_step when v(xdut.s20)=0.4 rise=1 from={tconv+7n}
.meas tran on_stepb when v(xdut.s20b)={vref-0.4} fall=1 from={tconv+7n}
.meas tran last_off param='max(max(max(off_boot, off_smp), max(off_smpb, off_rst)), off_rstb)'
.meas tran first_on param='min(min(on_iso, on_isob), min(on_step, on_stepb))'
.meas tran hold_gap_ps param='1e12*(first_on - last_off)'
.meas tran hold_start_ps param='1e12*(first_on - tconv - 7.33n)'

* TRACK STARTS, third conversion
.meas tran off2_iso when v(xdut.iso)=0.4 fall=1 from={2*tconv-1n}
.meas tran off2_isob when v(xdut.isob)={vdd-0.4} rise=1 from={2*tconv-1n}
.meas tran off2_step when v(xdut.s1)=0.4 fall=1 from={2*tconv-1n}
.meas tran on2_boot when v(gate_over_vin)=0.4 rise=1 from={2*tconv-1n}
.meas tran on2_smp when v(xdut.smp)=0.4 rise=1 from={2*tconv-1n}
.meas tran on2_smpb when v(xdut.smpb)={vdd-0.4} fall=1 from={2*tconv-1n}
.meas tran on2_rst when v(xdut.rst)=0.4 rise=1 from={2*tconv-1n}
.meas tran on2_rstb when v(xdut.rstb)={vdd-0.4} fall=1 from={2*tconv-1n}
.meas tran last_off2 param='max(max(off2_iso, off2_isob), off2_step)'
.meas tran first_on2 param='min(min(min(on2_boot, on2_smp), min(on2_smpb, on2_rst)), on2_rstb)'
.meas tran track_gap_ps param='1e12*(first_on2 - last_off2)'
.meas tran min_gap_ps param='min(hold_gap_ps, track_gap_ps)'

.control
set num_threads=1
.endc
.end
