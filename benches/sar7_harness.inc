.include "sar7_sources.inc"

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
