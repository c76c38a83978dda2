.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
* TAIL
xtail T CLK VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* INPUT PAIRS
* 11.2 um2 of gate at W/L = 6, out of weak inversion. REFN sits on INP's branch, REFP on INN's.
xm1 DA INP T VSS sky130_fd_pr__nfet_01v8_lvt w=8.2 l=1.36 nf=2 ad=1.19 as=2.38 pd=8.78 ps=17.56
xm1r DA REFN T VSS sky130_fd_pr__nfet_01v8_lvt w=8.2 l=1.36 nf=2 ad=1.19 as=2.38 pd=8.78 ps=17.56
xm2 DB INN T VSS sky130_fd_pr__nfet_01v8_lvt w=8.2 l=1.36 nf=2 ad=1.19 as=2.38 pd=8.78 ps=17.56
xm2r DB REFP T VSS sky130_fd_pr__nfet_01v8_lvt w=8.2 l=1.36 nf=2 ad=1.19 as=2.38 pd=8.78 ps=17.56

* LATCH
xm3 OA OB DA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 OB OA DB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH DRAIN
* The input pairs alone carry too little current at ss_cold to pull the latch
* through, so DA and DB are also pulled down once the integration is mostly
* done. Two inverters on CLK set that delay, which tracks the corner.
* Their current mismatch lands on DA and DB unamplified, so the drain devices
* are 2/0.6, four times the area of a 1/0.3 at its strength, and the second
* delay inverter is wide enough to drive them at the same time.
* Only the turn-on edge is slow. A drain still on after CLK falls conducts
* against the DA, DB and OA, OB resets, which drew 0.13 mW at tt when the
* release took as long as the turn-on, so xdl1p and xdl2n are short.
* 0.5/0.55 keeps the turn-on delay of the former 0.84/0.5 chain at every corner
xdl1n clkd_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.55 ad=0.145 as=0.145 pd=1.58 ps=1.58
* short for a fast release
xdl1p clkd_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl2n clkd clkd_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdl2p clkd clkd_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdra DA clkd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrb DB clkd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* The equaliser clears the previous decision from OA and OB.
xr1 OA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 OB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeq OA CLK OB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* DA and DB go to VDD through PMOS. An NMOS precharge to VDD - Vtn was faster
* but its level crept for nanoseconds after each decision, which the next
* decision remembered.
xr3 DA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 DB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* low threshold, so both outputs read low while the latch is undecided
xi1n OUTP OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi1p OUTP OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xi2n OUTN OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi2p OUTN OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends comparator
