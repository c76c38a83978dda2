.subckt decap TOP VSS
* about 5 pF of thin-oxide gate; TOP stays above 1.2 V so the channel is inverted
xmcap VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
.ends decap
