.subckt decap TOP VSS
* about 4.6 pF of thin-oxide gate; TOP stays above 1.2 V so the channel is inverted
* 2 um fingers keep the channel RC near 20 ps. 49.2 um, not 50, because short
* fingers carry more overlap capacitance a square micron.
xmcap VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=49.2 l=2 nf=5 ad=8.56 as=8.56 pd=60.78 ps=60.78 m=6
.ends decap
