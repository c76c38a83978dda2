.subckt phase_logic P0 P1 P2 P3 P4 CLKC SMP SMPB RST RSTB ISO ISOB EN1 EN2 EN3 EN4 S20 S8 S3 S1 VDD VSS
* INPUT BUFFERS
xbp0 P0 VSS VSS VDD VDD p0_n sky130_fd_sc_hd__inv_2
xbp1 P1 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__buf_2
xbp2 P2 VSS VSS VDD VDD EN2 sky130_fd_sc_hd__buf_2
xbp3 P3 VSS VSS VDD VDD EN3 sky130_fd_sc_hd__buf_2
xbp4 P4 VSS VSS VDD VDD EN4 sky130_fd_sc_hd__buf_2

* COMPARATOR CLOCK
xor4 P1 P2 P3 P4 VSS VSS VDD VDD clkc_pre sky130_fd_sc_hd__or4_2
xbclk clkc_pre VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_8

* HAND-OVER
* Track and hold never overlap. Each side starts only once the other side's
* buffered nets, the ones at the switches, have fallen.
xnsmp p0_n iso_late VSS VSS VDD VDD smp_pre sky130_fd_sc_hd__nor2_2
xniso P0 smp_late VSS VSS VDD VDD iso_pre sky130_fd_sc_hd__nor2_2

* track side
xismp smp_pre VSS VSS VDD VDD smp_n sky130_fd_sc_hd__inv_2
xbsmp smp_n VSS VSS VDD VDD SMP sky130_fd_sc_hd__inv_4
xbsmpb smp_pre VSS VSS VDD VDD SMPB sky130_fd_sc_hd__inv_4
xbrst smp_n VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_4
xbrstb smp_pre VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_4
xor_smp SMP RST VSS VSS VDD VDD smp_late sky130_fd_sc_hd__or2_1

* hold side
xiiso iso_pre VSS VSS VDD VDD iso_n sky130_fd_sc_hd__inv_2
xbiso iso_n VSS VSS VDD VDD ISO sky130_fd_sc_hd__inv_4
xbisob iso_pre VSS VSS VDD VDD ISOB sky130_fd_sc_hd__inv_4
xdiso ISO VSS VSS VDD VDD iso_late sky130_fd_sc_hd__buf_1

* REF-DAC STEPS
* Each group steps back when its phase ends. A set-only register remembers
* that the phase has begun, so the level alone tells "before" from "after".
xdone1 EN1 VDD RSTB done1 VDD VSS dreg
xdone2 EN2 VDD RSTB done2 VDD VSS dreg
xdone3 EN3 VDD RSTB done3 VDD VSS dreg
xi1 EN1 VSS VSS VDD VDD en1_n sky130_fd_sc_hd__inv_1
xi2 EN2 VSS VSS VDD VDD en2_n sky130_fd_sc_hd__inv_1
xi3 EN3 VSS VSS VDD VDD en3_n sky130_fd_sc_hd__inv_1
xk1 done1 en1_n VSS VSS VDD VDD keep20 sky130_fd_sc_hd__nand2_1
xk2 done2 en2_n VSS VSS VDD VDD keep8 sky130_fd_sc_hd__nand2_1
xk3 done3 en3_n VSS VSS VDD VDD keep3 sky130_fd_sc_hd__nand2_1
xs20 ISO keep20 VSS VSS VDD VDD S20 sky130_fd_sc_hd__and2_2
xs8 ISO keep8 VSS VSS VDD VDD S8 sky130_fd_sc_hd__and2_2
xs3 ISO keep3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__and2_2
xs1 ISO VSS VSS VDD VDD S1 sky130_fd_sc_hd__buf_2
.ends phase_logic
