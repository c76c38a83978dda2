.subckt phase_logic P0 P1 P2 P3 P4 CLKC SMP SMPB RST RSTB ISO ISOB EN1 EN2 EN3 EN4 S20 S20B S8 S8B S3 S3B S1 S1B VDD VSS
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
* SMP and RST come from equal buffers, so SMP alone is sensed for the hold
* side. Track waits for ISO and ISOB both, through two extra gates, because
* it has time to spare. The hand-over bench measures every net.
xnsmp p0_n iso_any VSS VSS VDD VDD smp_pre sky130_fd_sc_hd__nor2_2
xsisob ISOB VSS VSS VDD VDD isob_n sky130_fd_sc_hd__inv_1
xsiso ISO isob_n VSS VSS VDD VDD iso_any sky130_fd_sc_hd__or2_1
xniso P0 SMP VSS VSS VDD VDD iso_pre sky130_fd_sc_hd__nor2_4

* track side
xismp smp_pre VSS VSS VDD VDD smp_n sky130_fd_sc_hd__inv_2
xbsmp smp_n VSS VSS VDD VDD SMP sky130_fd_sc_hd__inv_4
xbsmpb smp_pre VSS VSS VDD VDD SMPB sky130_fd_sc_hd__inv_4
xbrst smp_n VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_4
xbrstb smp_pre VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_4

* hold side
xiiso iso_pre VSS VSS VDD VDD iso_n sky130_fd_sc_hd__inv_4
* ISOB carries about 0.5 pF of switch and enable gates
xbiso iso_n VSS VSS VDD VDD ISO sky130_fd_sc_hd__inv_8
xbisob iso_pre VSS VSS VDD VDD ISOB sky130_fd_sc_hd__inv_8

* REF-DAC STEPS
* Each group steps back when its phase ends. A set-only register remembers
* that the phase has begun, so the level alone tells "before" from "after".
* The inverted steps drive the REFP pull-ups, the slow edge, one gate after
* iso_pre, because at ss_cold the 32-step has under 1 ns to settle before P1.
xdone1 EN1 VDD RSTB done1 VDD VSS dreg
xdone2 EN2 VDD RSTB done2 VDD VSS dreg
xdone3 EN3 VDD RSTB done3 VDD VSS dreg
xi1 EN1 VSS VSS VDD VDD en1_n sky130_fd_sc_hd__inv_1
xi2 EN2 VSS VSS VDD VDD en2_n sky130_fd_sc_hd__inv_1
xi3 EN3 VSS VSS VDD VDD en3_n sky130_fd_sc_hd__inv_1
xk1 done1 en1_n VSS VSS VDD VDD keep20 sky130_fd_sc_hd__nand2_1
xk2 done2 en2_n VSS VSS VDD VDD keep8 sky130_fd_sc_hd__nand2_1
xk3 done3 en3_n VSS VSS VDD VDD keep3 sky130_fd_sc_hd__nand2_1
xs20b iso_pre keep20 VSS VSS VDD VDD S20B sky130_fd_sc_hd__nand2_4
xs8b iso_pre keep8 VSS VSS VDD VDD S8B sky130_fd_sc_hd__nand2_2
xs3b iso_pre keep3 VSS VSS VDD VDD S3B sky130_fd_sc_hd__nand2_1
xs20 S20B VSS VSS VDD VDD S20 sky130_fd_sc_hd__inv_8
xs8 S8B VSS VSS VDD VDD S8 sky130_fd_sc_hd__inv_4
xs3 S3B VSS VSS VDD VDD S3 sky130_fd_sc_hd__inv_2
xs1 iso_n VSS VSS VDD VDD S1 sky130_fd_sc_hd__inv_4
xs1b iso_pre VSS VSS VDD VDD S1B sky130_fd_sc_hd__inv_4
.ends phase_logic
