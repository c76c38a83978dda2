.subckt bootstrap_switch VIN VOUT CLK VDD VSS
* CLOCK BUFFER
xi1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* ck takes the whole boosted-gate charge through xmdis at turn-off, so its pull-down is wide
xi2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xi2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* SAMPLING SWITCH
* 8 um gives about 110 ohm at every corner with a 3 to 6 mV pedestal. The top plate sits on
* the middle strip to keep its junction small.
xms VOUT g VIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* BOOT CAPACITOR
* 0.45 pF holds the boosted gate drive within 6 % of VDD
xcb bb bt sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* HOLD, CHARGE TO VDD
* n-well on bt, which rises to VIN + VDD in track
xmchg bt g VDD bt sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbot bb ckb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRACK, BOOST THE GATE
* xmtop is narrow because it fights xmdis at turn-off and pulls the bottom plate below ground
xmtop g a bt bt sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmin bb g VIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* xmtop gate follows the bottom plate in track, so its oxide sees VDD and no more.
* xmkick starts the boost before g is high enough for xmfol to take over.
xmoff a ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkick a ck bb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfol a g bb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE
* Source on ck, not VSS: ck sits at VDD in track, so the drain-source stays at VIN. Wide for
* a turn-off under 0.2 ns at ss_cold.
xmdis g VDD ck VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends bootstrap_switch
