* SAR7 hand-over between track and hold, non-overlap of the switch controls
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* VINP near ground is the slowest case for the bootstrapped gate to fall below threshold,
* and puts the P isolation switch's top plate below its bus
vinp_src vinp_s 0 {vref/2 - 63.5*vref/128}
vinn_src vinn_s 0 {vref/2 + 63.5*vref/128}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* GATE DRIVES
* behavioural probes for the measures only, loading nothing
bprobe_xbsp_g drive_xbsp_g 0 v=v(xdut.xbsp.g)-v(vinp)
bprobe_xbsn_g drive_xbsn_g 0 v=v(xdut.xbsn.g)-v(xdut.topn)
bprobe_xbrp_g drive_xbrp_g 0 v=v(xdut.xbrp.g)-v(xdut.vcm)
bprobe_xiso_xisop_g drive_xiso_xisop_g 0 v=v(xdut.xiso.xisop.g)-v(xdut.topp)
bprobe_xiso_xison_g drive_xiso_xison_g 0 v=v(xdut.xiso.xison.g)-v(xdut.cmpn)
bprobe_xisor_xisop_g drive_xisor_xisop_g 0 v=v(xdut.xisor.xisop.g)-v(xdut.refp)

.tran 20p {2*tconv + 3n} 0 20p

* TRACK ENDS, second conversion
* Each switch is read at its own gate: a bootstrapped gate against the lower of
* its two sides, a driver gate against the rail it switches from.
.meas tran off_boot_p when v(drive_xbsp_g)=0.4 fall=1 from={tconv+7n}
.meas tran off_boot_n when v(drive_xbsn_g)=0.4 fall=1 from={tconv+7n}
.meas tran off_ref_reset when v(drive_xbrp_g)=0.4 fall=1 from={tconv+7n}
.meas tran off_smp when v(xdut.smp)=0.4 fall=1 from={tconv+7n}
.meas tran off_smpb when v(xdut.smpb)={vdd-0.4} rise=1 from={tconv+7n}
.meas tran off_rst when v(xdut.rst)=0.4 fall=1 from={tconv+7n}
.meas tran off_rstb when v(xdut.rstb)={vdd-0.4} rise=1 from={tconv+7n}
.meas tran on_iso_p when v(drive_xiso_xisop_g)=0.4 rise=1 from={tconv+7n}
.meas tran on_iso_n when v(drive_xiso_xison_g)=0.4 rise=1 from={tconv+7n}
.meas tran on_iso_ref when v(drive_xisor_xisop_g)=0.4 rise=1 from={tconv+7n}
.meas tran on_drive_up when v(xdut.pu_p_b2u)={vref-0.4} fall=1 from={tconv+7n}
.meas tran on_drive_down when v(xdut.pd_p_b2l)=0.4 rise=1 from={tconv+7n}
.meas tran on_step when v(xdut.s20)=0.4 rise=1 from={tconv+7n}
.meas tran on_stepb when v(xdut.s20b)={vref-0.4} fall=1 from={tconv+7n}
.meas tran last_off param='max(max(max(off_boot_p, off_boot_n), max(off_ref_reset, off_smp)), max(off_smpb, max(off_rst, off_rstb)))'
.meas tran first_on param='min(min(min(on_iso_p, on_iso_n), min(on_iso_ref, on_drive_up)), min(on_drive_down, min(on_step, on_stepb)))'
.meas tran hold_gap_ps param='1e12*(first_on - last_off)'
.meas tran hold_start_ps param='1e12*(first_on - tconv - 7.33n)'

* TRACK STARTS, third conversion
.meas tran off2_iso when v(xdut.iso)=0.4 fall=1 from={2*tconv-1n}
.meas tran off2_isob when v(xdut.isob)={vdd-0.4} rise=1 from={2*tconv-1n}
.meas tran off2_step when v(xdut.s1)=0.4 fall=1 from={2*tconv-1n}
.meas tran on2_boot when v(drive_xbsp_g)=0.4 rise=1 from={2*tconv-1n}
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
