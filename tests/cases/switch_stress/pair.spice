.subckt pair A B CLK VDD VSS size=1
xn1 A CLK m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 m B VDD w sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 m VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
