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
