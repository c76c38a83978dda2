* SAR7 sampled gain and REF-DAC ratio against the SIG-DAC unit
.include "../cells/sar7.spice"
.include "sar7_harness.inc"

* INPUT
* x = 4 sits 60 LSB below mid-scale, so cycle 1 always moves the big group up by 48 units
.param xin=4
vinp_src vinp_s 0 {vref/2 + (xin - 64)*vref/128}
vinn_src vinn_s 0 {vref/2 - (xin - 64)*vref/128}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.tran 50p {2*tconv} 0 50p

* MEASURES, second conversion
* REF levels are read at the end of each phase, and the 32-step also at the P1 edge
.meas tran res_p1_a find v(xdut.cmpp) at={tconv+9.25n}
.meas tran res_p1_b find v(xdut.cmpn) at={tconv+9.25n}
.meas tran res_p1 param='res_p1_a - res_p1_b'
.meas tran res_p2_a find v(xdut.cmpp) at={tconv+15.25n}
.meas tran res_p2_b find v(xdut.cmpn) at={tconv+15.25n}
.meas tran res_p2 param='res_p2_a - res_p2_b'
.meas tran ref_p1_a find v(xdut.refp) at={tconv+12.2n}
.meas tran ref_p1_b find v(xdut.refn) at={tconv+12.2n}
.meas tran ref_p1 param='ref_p1_a - ref_p1_b'
.meas tran ref_p2_a find v(xdut.refp) at={tconv+18.2n}
.meas tran ref_p2_b find v(xdut.refn) at={tconv+18.2n}
.meas tran ref_p2 param='ref_p2_a - ref_p2_b'
.meas tran ref_p3_a find v(xdut.refp) at={tconv+24.2n}
.meas tran ref_p3_b find v(xdut.refn) at={tconv+24.2n}
.meas tran ref_p3 param='ref_p3_a - ref_p3_b'
.meas tran ref_p4_a find v(xdut.refp) at={tconv+30.2n}
.meas tran ref_p4_b find v(xdut.refn) at={tconv+30.2n}
.meas tran ref_p4 param='ref_p4_a - ref_p4_b'
.meas tran ref_p1_edge_a find v(xdut.refp) at={tconv+9.33n}
.meas tran ref_p1_edge_b find v(xdut.refn) at={tconv+9.33n}
.meas tran ref_p1_edge param='ref_p1_edge_a - ref_p1_edge_b'
.meas tran q_high find v(q0) at={tconv+33n}
.meas tran q_low find v(q3) at={tconv+33n}

.meas tran unit_mv param='1000*(res_p2 - res_p1)/48'
.meas tran gain_error_pct param='100*(res_p1/(res_p2 - res_p1)*48/(xin - 64) - 1)'
.meas tran ref_ratio_p1_pct param='100*(ref_p1*48/(32*(res_p2 - res_p1)) - 1)'
.meas tran ref_ratio_p2_pct param='100*(ref_p2*48/(12*(res_p2 - res_p1)) - 1)'
.meas tran ref_ratio_p3_pct param='100*(ref_p3*48/(4*(res_p2 - res_p1)) - 1)'
.meas tran ref_ratio_p4_pct param='100*(ref_p4*48/(res_p2 - res_p1) - 1)'
.meas tran ref_p1_settle_pct param='100*(ref_p1_edge/ref_p1 - 1)'
.meas tran cycle1_big_up param='(q_low > vdd/2) && (q_high < vdd/2)'

.control
set num_threads=1
.endc
.end
