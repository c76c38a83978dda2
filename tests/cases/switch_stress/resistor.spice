.subckt pair A B CLK VDD VSS
xn1 A CLK m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
r1 m B 1k
.ends pair
