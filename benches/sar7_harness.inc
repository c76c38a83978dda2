* SUPPLIES
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_pin 0.5
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10

* PHASES, 30 MS/s, 100 ps edges through 50 ohm
.param tconv=33.333n
* P0 starts high, so the operating point finds every top plate on its input
vp0 p0_src 0 pulse({vdd} 0 7.28n 100p 100p 25.903n {tconv})
vp1 p1_src 0 pulse(0 {vdd} 9.28n 100p 100p 2.9n {tconv})
vp2 p2_src 0 pulse(0 {vdd} 15.28n 100p 100p 2.9n {tconv})
vp3 p3_src 0 pulse(0 {vdd} 21.28n 100p 100p 2.9n {tconv})
vp4 p4_src 0 pulse(0 {vdd} 27.28n 100p 100p 2.9n {tconv})
rp0 p0_src p0 50
rp1 p1_src p1 50
rp2 p2_src p2 50
rp3 p3_src p3 50
rp4 p4_src p4 50

* CONVERTER
xdut vinp vinn vref_pin vdd_pin 0 p0 p1 p2 p3 p4 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sar7

* ENCODER INPUT LOAD

xload0 q0 0 0 vdd_pin vdd_pin qload0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vdd_pin vdd_pin qload1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vdd_pin vdd_pin qload2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vdd_pin vdd_pin qload3 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vdd_pin vdd_pin qload4 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vdd_pin vdd_pin qload5 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vdd_pin vdd_pin qload6 sky130_fd_sc_hd__inv_1
xload7 q7 0 0 vdd_pin vdd_pin qload7 sky130_fd_sc_hd__inv_1
xload8 q8 0 0 vdd_pin vdd_pin qload8 sky130_fd_sc_hd__inv_1
xload9 q9 0 0 vdd_pin vdd_pin qload9 sky130_fd_sc_hd__inv_1
xload10 q10 0 0 vdd_pin vdd_pin qload10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 vdd_pin vdd_pin qload11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 vdd_pin vdd_pin qload12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 vdd_pin vdd_pin qload13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 vdd_pin vdd_pin qload14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 vdd_pin vdd_pin qload15 sky130_fd_sc_hd__inv_1
