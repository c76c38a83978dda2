* SIG-DAC group weights from the top-plate steps of the drawn array
* The sampling switches and decaps are the converter's schematic cells; signoff/sar7.toml judges them.
.include "../cells/bootstrap_switch.spice"
.include "../cells/decap.spice"

* SUPPLIES, as the converter sees them
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref_src 0 {vref}
rvref vref_src vref 10
xdref1 vref 0 decap
xdref2 vref 0 decap
xdref3 vref 0 decap
xdref4 vref 0 decap
xddd1 vdd 0 decap
xddd2 vdd 0 decap

* INPUTS at common mode, through 50 ohm
vinp_src vinp_s 0 {vref/2}
vinn_src vinn_s 0 {vref/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* ARRAY AND SAMPLING SWITCHES
xdut topp topn vinp vinn smp smpb g_p_a1u g_p_a1l g_p_b1u g_p_b1l g_p_a2u g_p_a2l pu_p_b2u pd_p_b2u
+ pu_p_b2l pd_p_b2l pu_p_a3u pd_p_a3u pu_p_a3l pd_p_a3l g_p_b3u g_p_b3l g_n_a1u g_n_a1l g_n_b1u g_n_b1l
+ g_n_a2u g_n_a2l pu_n_b2u pd_n_b2u pu_n_b2l pd_n_b2l pu_n_a3u pd_n_a3u pu_n_a3l pd_n_a3l g_n_b3u g_n_b3l
+ vref vdd 0 sigdac_array
xbsp vinp topp smp vdd 0 bootstrap_switch
xbsn vinn topn smp vdd 0 bootstrap_switch

* TIMING
* Track until 8 ns, B2 and A3 to their start levels at 9 ns, then one move a slot: each
* group's down move (P falling half, N rising half) and up move, each undone after 8 ns.
.param t0=12n slot=16n
vsmp smp_g 0 pulse(0 {vdd} 8n 100p 100p 1 2)
rsmp smp_g smp_s 50
xsmp smp_s 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4
vsmpb smpb_g 0 pulse({vdd} 0 8n 100p 100p 1 2)
rsmpb smpb_g smpb_s 50
xsmpb smpb_s 0 0 vdd vdd smpb sky130_fd_sc_hd__inv_4

* GATE DRIVE
* Each source is the inverse of its gate. The split drivers of B2 and A3 turn one device
* off 0.3 ns before the other turns on.
* A1, moves 0 and 1
vg_p_a1u g_p_a1u_g 0 pulse({vdd} 0 {t0} 100p 100p 7.9n 1)
rg_p_a1u g_p_a1u_g g_p_a1u_s 50
xg_p_a1u g_p_a1u_s 0 0 vdd vdd g_p_a1u sky130_fd_sc_hd__inv_4
vg_n_a1l g_n_a1l_g 0 pulse(0 {vdd} {t0} 100p 100p 7.9n 1)
rg_n_a1l g_n_a1l_g g_n_a1l_s 50
xg_n_a1l g_n_a1l_s 0 0 vdd vdd g_n_a1l sky130_fd_sc_hd__inv_4
vg_p_a1l g_p_a1l_g 0 pulse(0 {vdd} {t0+1*slot} 100p 100p 7.9n 1)
rg_p_a1l g_p_a1l_g g_p_a1l_s 50
xg_p_a1l g_p_a1l_s 0 0 vdd vdd g_p_a1l sky130_fd_sc_hd__inv_4
vg_n_a1u g_n_a1u_g 0 pulse({vdd} 0 {t0+1*slot} 100p 100p 7.9n 1)
rg_n_a1u g_n_a1u_g g_n_a1u_s 50
xg_n_a1u g_n_a1u_s 0 0 vdd vdd g_n_a1u sky130_fd_sc_hd__inv_4

* B1, moves 2 and 3
vg_p_b1u g_p_b1u_g 0 pulse({vdd} 0 {t0+2*slot} 100p 100p 7.9n 1)
rg_p_b1u g_p_b1u_g g_p_b1u_s 50
xg_p_b1u g_p_b1u_s 0 0 vdd vdd g_p_b1u sky130_fd_sc_hd__inv_4
vg_n_b1l g_n_b1l_g 0 pulse(0 {vdd} {t0+2*slot} 100p 100p 7.9n 1)
rg_n_b1l g_n_b1l_g g_n_b1l_s 50
xg_n_b1l g_n_b1l_s 0 0 vdd vdd g_n_b1l sky130_fd_sc_hd__inv_4
vg_p_b1l g_p_b1l_g 0 pulse(0 {vdd} {t0+3*slot} 100p 100p 7.9n 1)
rg_p_b1l g_p_b1l_g g_p_b1l_s 50
xg_p_b1l g_p_b1l_s 0 0 vdd vdd g_p_b1l sky130_fd_sc_hd__inv_4
vg_n_b1u g_n_b1u_g 0 pulse({vdd} 0 {t0+3*slot} 100p 100p 7.9n 1)
rg_n_b1u g_n_b1u_g g_n_b1u_s 50
xg_n_b1u g_n_b1u_s 0 0 vdd vdd g_n_b1u sky130_fd_sc_hd__inv_4

* A2, moves 4 and 5
vg_p_a2u g_p_a2u_g 0 pulse({vdd} 0 {t0+4*slot} 100p 100p 7.9n 1)
rg_p_a2u g_p_a2u_g g_p_a2u_s 50
xg_p_a2u g_p_a2u_s 0 0 vdd vdd g_p_a2u sky130_fd_sc_hd__inv_4
vg_n_a2l g_n_a2l_g 0 pulse(0 {vdd} {t0+4*slot} 100p 100p 7.9n 1)
rg_n_a2l g_n_a2l_g g_n_a2l_s 50
xg_n_a2l g_n_a2l_s 0 0 vdd vdd g_n_a2l sky130_fd_sc_hd__inv_4
vg_p_a2l g_p_a2l_g 0 pulse(0 {vdd} {t0+5*slot} 100p 100p 7.9n 1)
rg_p_a2l g_p_a2l_g g_p_a2l_s 50
xg_p_a2l g_p_a2l_s 0 0 vdd vdd g_p_a2l sky130_fd_sc_hd__inv_4
vg_n_a2u g_n_a2u_g 0 pulse({vdd} 0 {t0+5*slot} 100p 100p 7.9n 1)
rg_n_a2u g_n_a2u_g g_n_a2u_s 50
xg_n_a2u g_n_a2u_s 0 0 vdd vdd g_n_a2u sky130_fd_sc_hd__inv_4

* B2, moves 6 and 7
vpu_p_b2u pu_p_b2u_g 0 pwl(0 0 9n 0 9.1n {vdd} {t0+6*slot} {vdd} {t0+6*slot+0.1n} 0 {t0+6*slot+8.3n} 0 {t0+6*slot+8.4n} {vdd})
vpd_p_b2u pd_p_b2u_g 0 pulse({vdd} 0 {t0+6*slot+0.3n} 100p 100p 7.6n 1)
rpu_p_b2u pu_p_b2u_g pu_p_b2u_s 50
xpu_p_b2u pu_p_b2u_s 0 0 vdd vdd pu_p_b2u sky130_fd_sc_hd__inv_4
rpd_p_b2u pd_p_b2u_g pd_p_b2u_s 50
xpd_p_b2u pd_p_b2u_s 0 0 vdd vdd pd_p_b2u sky130_fd_sc_hd__inv_4
vpu_n_b2l pu_n_b2l_g 0 pulse(0 {vdd} {t0+6*slot+0.3n} 100p 100p 7.6n 1)
vpd_n_b2l pd_n_b2l_g 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 {t0+6*slot} 0 {t0+6*slot+0.1n} {vdd} {t0+6*slot+8.3n} {vdd} {t0+6*slot+8.4n} 0)
rpu_n_b2l pu_n_b2l_g pu_n_b2l_s 50
xpu_n_b2l pu_n_b2l_s 0 0 vdd vdd pu_n_b2l sky130_fd_sc_hd__inv_4
rpd_n_b2l pd_n_b2l_g pd_n_b2l_s 50
xpd_n_b2l pd_n_b2l_s 0 0 vdd vdd pd_n_b2l sky130_fd_sc_hd__inv_4
vpu_p_b2l pu_p_b2l_g 0 pulse(0 {vdd} {t0+7*slot+0.3n} 100p 100p 7.6n 1)
vpd_p_b2l pd_p_b2l_g 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 {t0+7*slot} 0 {t0+7*slot+0.1n} {vdd} {t0+7*slot+8.3n} {vdd} {t0+7*slot+8.4n} 0)
rpu_p_b2l pu_p_b2l_g pu_p_b2l_s 50
xpu_p_b2l pu_p_b2l_s 0 0 vdd vdd pu_p_b2l sky130_fd_sc_hd__inv_4
rpd_p_b2l pd_p_b2l_g pd_p_b2l_s 50
xpd_p_b2l pd_p_b2l_s 0 0 vdd vdd pd_p_b2l sky130_fd_sc_hd__inv_4
vpu_n_b2u pu_n_b2u_g 0 pwl(0 0 9n 0 9.1n {vdd} {t0+7*slot} {vdd} {t0+7*slot+0.1n} 0 {t0+7*slot+8.3n} 0 {t0+7*slot+8.4n} {vdd})
vpd_n_b2u pd_n_b2u_g 0 pulse({vdd} 0 {t0+7*slot+0.3n} 100p 100p 7.6n 1)
rpu_n_b2u pu_n_b2u_g pu_n_b2u_s 50
xpu_n_b2u pu_n_b2u_s 0 0 vdd vdd pu_n_b2u sky130_fd_sc_hd__inv_4
rpd_n_b2u pd_n_b2u_g pd_n_b2u_s 50
xpd_n_b2u pd_n_b2u_s 0 0 vdd vdd pd_n_b2u sky130_fd_sc_hd__inv_4

* A3, moves 8 and 9
vpu_p_a3u pu_p_a3u_g 0 pwl(0 0 9n 0 9.1n {vdd} {t0+8*slot} {vdd} {t0+8*slot+0.1n} 0 {t0+8*slot+8.3n} 0 {t0+8*slot+8.4n} {vdd})
vpd_p_a3u pd_p_a3u_g 0 pulse({vdd} 0 {t0+8*slot+0.3n} 100p 100p 7.6n 1)
rpu_p_a3u pu_p_a3u_g pu_p_a3u_s 50
xpu_p_a3u pu_p_a3u_s 0 0 vdd vdd pu_p_a3u sky130_fd_sc_hd__inv_4
rpd_p_a3u pd_p_a3u_g pd_p_a3u_s 50
xpd_p_a3u pd_p_a3u_s 0 0 vdd vdd pd_p_a3u sky130_fd_sc_hd__inv_4
vpu_n_a3l pu_n_a3l_g 0 pulse(0 {vdd} {t0+8*slot+0.3n} 100p 100p 7.6n 1)
vpd_n_a3l pd_n_a3l_g 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 {t0+8*slot} 0 {t0+8*slot+0.1n} {vdd} {t0+8*slot+8.3n} {vdd} {t0+8*slot+8.4n} 0)
rpu_n_a3l pu_n_a3l_g pu_n_a3l_s 50
xpu_n_a3l pu_n_a3l_s 0 0 vdd vdd pu_n_a3l sky130_fd_sc_hd__inv_4
rpd_n_a3l pd_n_a3l_g pd_n_a3l_s 50
xpd_n_a3l pd_n_a3l_s 0 0 vdd vdd pd_n_a3l sky130_fd_sc_hd__inv_4
vpu_p_a3l pu_p_a3l_g 0 pulse(0 {vdd} {t0+9*slot+0.3n} 100p 100p 7.6n 1)
vpd_p_a3l pd_p_a3l_g 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 {t0+9*slot} 0 {t0+9*slot+0.1n} {vdd} {t0+9*slot+8.3n} {vdd} {t0+9*slot+8.4n} 0)
rpu_p_a3l pu_p_a3l_g pu_p_a3l_s 50
xpu_p_a3l pu_p_a3l_s 0 0 vdd vdd pu_p_a3l sky130_fd_sc_hd__inv_4
rpd_p_a3l pd_p_a3l_g pd_p_a3l_s 50
xpd_p_a3l pd_p_a3l_s 0 0 vdd vdd pd_p_a3l sky130_fd_sc_hd__inv_4
vpu_n_a3u pu_n_a3u_g 0 pwl(0 0 9n 0 9.1n {vdd} {t0+9*slot} {vdd} {t0+9*slot+0.1n} 0 {t0+9*slot+8.3n} 0 {t0+9*slot+8.4n} {vdd})
vpd_n_a3u pd_n_a3u_g 0 pulse({vdd} 0 {t0+9*slot+0.3n} 100p 100p 7.6n 1)
rpu_n_a3u pu_n_a3u_g pu_n_a3u_s 50
xpu_n_a3u pu_n_a3u_s 0 0 vdd vdd pu_n_a3u sky130_fd_sc_hd__inv_4
rpd_n_a3u pd_n_a3u_g pd_n_a3u_s 50
xpd_n_a3u pd_n_a3u_s 0 0 vdd vdd pd_n_a3u sky130_fd_sc_hd__inv_4

* B3, moves 10 and 11
vg_p_b3u g_p_b3u_g 0 pulse({vdd} 0 {t0+10*slot} 100p 100p 7.9n 1)
rg_p_b3u g_p_b3u_g g_p_b3u_s 50
xg_p_b3u g_p_b3u_s 0 0 vdd vdd g_p_b3u sky130_fd_sc_hd__inv_4
vg_n_b3l g_n_b3l_g 0 pulse(0 {vdd} {t0+10*slot} 100p 100p 7.9n 1)
rg_n_b3l g_n_b3l_g g_n_b3l_s 50
xg_n_b3l g_n_b3l_s 0 0 vdd vdd g_n_b3l sky130_fd_sc_hd__inv_4
vg_p_b3l g_p_b3l_g 0 pulse(0 {vdd} {t0+11*slot} 100p 100p 7.9n 1)
rg_p_b3l g_p_b3l_g g_p_b3l_s 50
xg_p_b3l g_p_b3l_s 0 0 vdd vdd g_p_b3l sky130_fd_sc_hd__inv_4
vg_n_b3u g_n_b3u_g 0 pulse({vdd} 0 {t0+11*slot} 100p 100p 7.9n 1)
rg_n_b3u g_n_b3u_g g_n_b3u_s 50
xg_n_b3u g_n_b3u_s 0 0 vdd vdd g_n_b3u sky130_fd_sc_hd__inv_4

.tran 50p {t0+12*slot} 0 50p
.save v(topp) v(topn)

.control
set num_threads=1
run

* STEPS
* each top plate before a move, before its undo and after it, at the times of .param t0 and slot
meas tran a1_down_p0 find v(topp) at=11.8n
meas tran a1_down_n0 find v(topn) at=11.8n
meas tran a1_down_p1 find v(topp) at=19.8n
meas tran a1_down_n1 find v(topn) at=19.8n
meas tran a1_down_p2 find v(topp) at=27.8n
meas tran a1_down_n2 find v(topn) at=27.8n
meas tran a1_up_p0 find v(topp) at=27.8n
meas tran a1_up_n0 find v(topn) at=27.8n
meas tran a1_up_p1 find v(topp) at=35.8n
meas tran a1_up_n1 find v(topn) at=35.8n
meas tran a1_up_p2 find v(topp) at=43.8n
meas tran a1_up_n2 find v(topn) at=43.8n
meas tran b1_down_p0 find v(topp) at=43.8n
meas tran b1_down_n0 find v(topn) at=43.8n
meas tran b1_down_p1 find v(topp) at=51.8n
meas tran b1_down_n1 find v(topn) at=51.8n
meas tran b1_down_p2 find v(topp) at=59.8n
meas tran b1_down_n2 find v(topn) at=59.8n
meas tran b1_up_p0 find v(topp) at=59.8n
meas tran b1_up_n0 find v(topn) at=59.8n
meas tran b1_up_p1 find v(topp) at=67.8n
meas tran b1_up_n1 find v(topn) at=67.8n
meas tran b1_up_p2 find v(topp) at=75.8n
meas tran b1_up_n2 find v(topn) at=75.8n
meas tran a2_down_p0 find v(topp) at=75.8n
meas tran a2_down_n0 find v(topn) at=75.8n
meas tran a2_down_p1 find v(topp) at=83.8n
meas tran a2_down_n1 find v(topn) at=83.8n
meas tran a2_down_p2 find v(topp) at=91.8n
meas tran a2_down_n2 find v(topn) at=91.8n
meas tran a2_up_p0 find v(topp) at=91.8n
meas tran a2_up_n0 find v(topn) at=91.8n
meas tran a2_up_p1 find v(topp) at=99.8n
meas tran a2_up_n1 find v(topn) at=99.8n
meas tran a2_up_p2 find v(topp) at=107.8n
meas tran a2_up_n2 find v(topn) at=107.8n
meas tran b2_down_p0 find v(topp) at=107.8n
meas tran b2_down_n0 find v(topn) at=107.8n
meas tran b2_down_p1 find v(topp) at=115.8n
meas tran b2_down_n1 find v(topn) at=115.8n
meas tran b2_down_p2 find v(topp) at=123.8n
meas tran b2_down_n2 find v(topn) at=123.8n
meas tran b2_up_p0 find v(topp) at=123.8n
meas tran b2_up_n0 find v(topn) at=123.8n
meas tran b2_up_p1 find v(topp) at=131.8n
meas tran b2_up_n1 find v(topn) at=131.8n
meas tran b2_up_p2 find v(topp) at=139.8n
meas tran b2_up_n2 find v(topn) at=139.8n
meas tran a3_down_p0 find v(topp) at=139.8n
meas tran a3_down_n0 find v(topn) at=139.8n
meas tran a3_down_p1 find v(topp) at=147.8n
meas tran a3_down_n1 find v(topn) at=147.8n
meas tran a3_down_p2 find v(topp) at=155.8n
meas tran a3_down_n2 find v(topn) at=155.8n
meas tran a3_up_p0 find v(topp) at=155.8n
meas tran a3_up_n0 find v(topn) at=155.8n
meas tran a3_up_p1 find v(topp) at=163.8n
meas tran a3_up_n1 find v(topn) at=163.8n
meas tran a3_up_p2 find v(topp) at=171.8n
meas tran a3_up_n2 find v(topn) at=171.8n
meas tran b3_down_p0 find v(topp) at=171.8n
meas tran b3_down_n0 find v(topn) at=171.8n
meas tran b3_down_p1 find v(topp) at=179.8n
meas tran b3_down_n1 find v(topn) at=179.8n
meas tran b3_down_p2 find v(topp) at=187.8n
meas tran b3_down_n2 find v(topn) at=187.8n
meas tran b3_up_p0 find v(topp) at=187.8n
meas tran b3_up_n0 find v(topn) at=187.8n
meas tran b3_up_p1 find v(topp) at=195.8n
meas tran b3_up_n1 find v(topn) at=195.8n
meas tran b3_up_p2 find v(topp) at=203.8n
meas tran b3_up_n2 find v(topn) at=203.8n

echo topplate a1 down $&a1_down_p0 $&a1_down_p1 $&a1_down_p2 $&a1_down_n0 $&a1_down_n1 $&a1_down_n2
echo topplate a1 up $&a1_up_p0 $&a1_up_p1 $&a1_up_p2 $&a1_up_n0 $&a1_up_n1 $&a1_up_n2
echo topplate b1 down $&b1_down_p0 $&b1_down_p1 $&b1_down_p2 $&b1_down_n0 $&b1_down_n1 $&b1_down_n2
echo topplate b1 up $&b1_up_p0 $&b1_up_p1 $&b1_up_p2 $&b1_up_n0 $&b1_up_n1 $&b1_up_n2
echo topplate a2 down $&a2_down_p0 $&a2_down_p1 $&a2_down_p2 $&a2_down_n0 $&a2_down_n1 $&a2_down_n2
echo topplate a2 up $&a2_up_p0 $&a2_up_p1 $&a2_up_p2 $&a2_up_n0 $&a2_up_n1 $&a2_up_n2
echo topplate b2 down $&b2_down_p0 $&b2_down_p1 $&b2_down_p2 $&b2_down_n0 $&b2_down_n1 $&b2_down_n2
echo topplate b2 up $&b2_up_p0 $&b2_up_p1 $&b2_up_p2 $&b2_up_n0 $&b2_up_n1 $&b2_up_n2
echo topplate a3 down $&a3_down_p0 $&a3_down_p1 $&a3_down_p2 $&a3_down_n0 $&a3_down_n1 $&a3_down_n2
echo topplate a3 up $&a3_up_p0 $&a3_up_p1 $&a3_up_p2 $&a3_up_n0 $&a3_up_n1 $&a3_up_n2
echo topplate b3 down $&b3_down_p0 $&b3_down_p1 $&b3_down_p2 $&b3_down_n0 $&b3_down_n1 $&b3_down_n2
echo topplate b3 up $&b3_up_p0 $&b3_up_p1 $&b3_up_p2 $&b3_up_n0 $&b3_up_n1 $&b3_up_n2
.endc
.end
