.subckt phase_logic P0 P1 P2 P3 P4 CLKC SMP SMPB RST RSTB ISO ISOB DRV DRVB EN1 EN2 EN3 EN4 S20 S20B S8 S8B S3 S3B S1 S1B VDD VSS
* INPUT BUFFERS
xbp0 P0 p0_n VDD VSS pl_inv x=2
xbp1a P1 p1_n VDD VSS pl_inv x=1
xbp1 p1_n EN1 VDD VSS pl_inv x=2
xbp2a P2 p2_n VDD VSS pl_inv x=1
xbp2 p2_n EN2 VDD VSS pl_inv x=2
xbp3a P3 p3_n VDD VSS pl_inv x=1
xbp3 p3_n EN3 VDD VSS pl_inv x=2
xbp4a P4 p4_n VDD VSS pl_inv x=1
xbp4 p4_n EN4 VDD VSS pl_inv x=2

* COMPARATOR CLOCK
xnor4 P1 P2 P3 P4 clkc_n VDD VSS pl_nor4 x=1
xbclka clkc_n clkc_pre VDD VSS pl_inv x=2
xbclkb clkc_pre clkc_b VDD VSS pl_inv x=3
xbclk clkc_b CLKC VDD VSS pl_inv x=8

* HAND-OVER
* Hold waits for SMP low and for RSTB high, the last of the track switches to
* open. Track waits for ISO and ISOB both, through two extra gates, because it
* has time to spare. The hand-over bench measures every net.
xnsmp p0_n iso_any smp_pre VDD VSS pl_nor2 x=2
xsisob ISOB isob_n VDD VSS pl_inv x=1
xsiso ISO isob_n iso_any_n VDD VSS pl_nor2 x=1
xsiso2 iso_any_n iso_any VDD VSS pl_inv x=1
xsrstb RSTB rstb_n VDD VSS pl_inv x=1
xniso P0 SMP rstb_n iso_pre VDD VSS pl_nor3 x=4

* track side
xismp smp_pre smp_n VDD VSS pl_inv x=2
xbsmp smp_n SMP VDD VSS pl_inv x=4
xbsmpb smp_pre SMPB VDD VSS pl_inv x=4
xbrst smp_n RST VDD VSS pl_inv x=4
xbrstb smp_pre RSTB VDD VSS pl_inv x=4

* hold side
xiiso iso_pre iso_n VDD VSS pl_inv x=4
xbiso iso_n ISO VDD VSS pl_inv x=8
xbisob iso_pre ISOB VDD VSS pl_inv x=8

* DRIVER ENABLE
* The B2/A3 drivers start from iso_pre, in step with ISO, so that they reach
* their start levels before the P1 compare at ss_cold. The tap on iso_pre is
* small because a heavier one delays the REF steps and moves the P4 threshold.
xdrv1 iso_pre drv_n VDD VSS pl_inv x=2
xdrv2 drv_n DRV VDD VSS pl_inv x=16
xdrv3 DRV DRVB VDD VSS pl_inv x=8

* REF-DAC STEPS
* Each group steps back when its phase ends. A set-only register remembers
* that the phase has begun, so the level alone tells "before" from "after".
* The inverted steps drive the REFP pull-ups, the slow edge, one gate after
* iso_pre, because at ss_cold the 32-step has under 1 ns to settle before P1.
xdone1 EN1 VDD RSTB done1 VDD VSS dreg
xdone2 EN2 VDD RSTB done2 VDD VSS dreg
xdone3 EN3 VDD RSTB done3 VDD VSS dreg
xi1 EN1 en1_n VDD VSS pl_inv x=1
xi2 EN2 en2_n VDD VSS pl_inv x=1
xi3 EN3 en3_n VDD VSS pl_inv x=1
xk1 done1 en1_n keep20 VDD VSS pl_nand2 x=1
xk2 done2 en2_n keep8 VDD VSS pl_nand2 x=1
xk3 done3 en3_n keep3 VDD VSS pl_nand2 x=1
xs20b iso_pre keep20 S20B VDD VSS pl_nand2 x=4
xs8b iso_pre keep8 S8B VDD VSS pl_nand2 x=2
xs3b iso_pre keep3 S3B VDD VSS pl_nand2 x=1
xs20 S20B S20 VDD VSS pl_inv x=8
xs8 S8B S8 VDD VSS pl_inv x=4
xs3 S3B S3 VDD VSS pl_inv x=2
xs1 iso_n S1 VDD VSS pl_inv x=4
xs1b iso_pre S1B VDD VSS pl_inv x=4

* ESTIMATED WIRE LOADS
* Routes across the macro, at about 0.15 fF/um: ISO reaches four bootstrapped
* switches, DRV and DRVB the B2/A3 gate logic of both sides, CLKC the four
* comparator tails, SMP the four sampling-type switches and the B2/A3 input
* switches and the VCM charge return, the steps the REF-DAC drivers. ISOB
* reaches xsisob and the VCM charge return, about 100 um away.
cwire_iso ISO VSS 60f
cwire_isob ISOB VSS 20f
cwire_clkc CLKC VSS 45f
cwire_smp SMP VSS 60f
cwire_smpb SMPB VSS 40f
cwire_rst RST VSS 40f
cwire_rstb RSTB VSS 40f
cwire_s20 S20 VSS 20f
cwire_s20b S20B VSS 20f
cwire_s8 S8 VSS 20f
cwire_s8b S8B VSS 20f
cwire_s3 S3 VSS 20f
cwire_s3b S3B VSS 20f
cwire_s1 S1 VSS 20f
cwire_s1b S1B VSS 20f
cwire_drv DRV VSS 30f
cwire_drvb DRVB VSS 30f
cwire_en1 EN1 VSS 25f
cwire_en2 EN2 VSS 25f
cwire_en3 EN3 VSS 25f
cwire_en4 EN4 VSS 25f
.ends phase_logic

* GATES
* Static CMOS on the standard cells' unit sizes (nfet 0.65 um, hvt pfet 1 um,
* 0.15 um long), with junction areas for a single finger. x scales the width.
.subckt pl_inv A Y VDD VSS x=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2.0*x+0.58} ps={2.0*x+0.58}
.ends pl_inv

.subckt pl_nand2 A B Y VDD VSS x=1
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2.0*x+0.58} ps={2.0*x+0.58}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2.0*x+0.58} ps={2.0*x+0.58}
.ends pl_nand2

.subckt pl_nor2 A B Y VDD VSS x=1
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={4.0*x+0.58} ps={4.0*x+0.58}
xpb Y B mid VDD sky130_fd_pr__pfet_01v8_hvt w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={4.0*x+0.58} ps={4.0*x+0.58}
.ends pl_nor2

.subckt pl_nor3 A B C Y VDD VSS x=1
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xpa m1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={3.0*x} l=0.15 ad={0.87*x} as={0.87*x} pd={6.0*x+0.58} ps={6.0*x+0.58}
xpb m2 B m1 VDD sky130_fd_pr__pfet_01v8_hvt w={3.0*x} l=0.15 ad={0.87*x} as={0.87*x} pd={6.0*x+0.58} ps={6.0*x+0.58}
xpc Y C m2 VDD sky130_fd_pr__pfet_01v8_hvt w={3.0*x} l=0.15 ad={0.87*x} as={0.87*x} pd={6.0*x+0.58} ps={6.0*x+0.58}
.ends pl_nor3

* Four P inputs never rise together, so the series pull-up only has to be
* fast on the falling edge of a phase, when CLKC resets the comparators.
.subckt pl_nor4 A B C D Y VDD VSS x=1
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xnd Y D VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*x} l=0.15 ad={0.1885*x} as={0.1885*x} pd={1.3*x+0.58} ps={1.3*x+0.58}
xpa m1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={4.0*x} l=0.15 ad={1.16*x} as={1.16*x} pd={8.0*x+0.58} ps={8.0*x+0.58}
xpb m2 B m1 VDD sky130_fd_pr__pfet_01v8_hvt w={4.0*x} l=0.15 ad={1.16*x} as={1.16*x} pd={8.0*x+0.58} ps={8.0*x+0.58}
xpc m3 C m2 VDD sky130_fd_pr__pfet_01v8_hvt w={4.0*x} l=0.15 ad={1.16*x} as={1.16*x} pd={8.0*x+0.58} ps={8.0*x+0.58}
xpd Y D m3 VDD sky130_fd_pr__pfet_01v8_hvt w={4.0*x} l=0.15 ad={1.16*x} as={1.16*x} pd={8.0*x+0.58} ps={8.0*x+0.58}
.ends pl_nor4
