.subckt mid_reference MID VCM RST RSTB VDD VSS
* HOLD CAPACITORS
* Both REF gates of CMP_MID share one node, so their kicks leave no
* difference behind. Two 1 pF units, one beside each SIG bus: the two gates'
* kick then moves it as far as three SIG gates move the 3 pF top plate.
xc1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RESET TO VCM
xmrstn MID RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstp MID RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwire_mid MID VSS 10f
.ends mid_reference
