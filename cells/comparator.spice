.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
* clocked tail, wide for the integration at ss_cold
xtail T CLK VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* input pairs, 22 um2 of gate each: REFN on INP's branch, REFP on INN's
xm1 DA INP T VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
xm1r DA REFN T VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
xm2 DB INN T VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
xm2r DB REFP T VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
* cross-coupled latch, small: its offset is divided by the integration gain
xm3 OA OB DA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 OB OA DB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset of the latch nodes, with an equaliser that clears the previous decision
xr1 OA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 OB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeq OA CLK OB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* DA, DB precharged to VDD by PMOS
* A precharge to VDD - Vtn through NMOS followers was 0.4 ns faster at ss_cold,
* but its level crept for nanoseconds after each decision, so the next
* decision remembered the last one. At the P2 step that history outweighed a
* 45 mV input.
xr3 DA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 DB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-threshold output inverters
xi1n OUTP OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi1p OUTP OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xi2n OUTN OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi2p OUTN OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends comparator
