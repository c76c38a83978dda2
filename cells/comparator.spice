* comparator: StrongARM latch with a SIG pair and a REF pair on one clocked tail
* OUTP goes high when (INP - INN) > (REFP - REFN), OUTN otherwise.
* CLK high = evaluate. CLK low = reset: OA, OB precharged to VDD and shorted
* together, the input pair drains DA, DB precharged to about VDD - Vtn (see
* below), both outputs low.
* The outputs come through low-threshold inverters (lvt NMOS, small PMOS): a
* comparator still undecided (OA, OB at the latch's metastable point, 0.7 to
* 0.87 V over the corners) reads as both outputs low (at most 0.23 V).
* Notes, and the runs behind each size: doc/comparator_notes.md
.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
* clocked tail
xtail T CLK VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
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
* DA, DB precharged by NMOS on the inverted clock to VDD - Vtn. The lvt latch
* NMOS (gates at VDD in reset) then lifts each D node to its own VDD - Vt(xm3,
* xm4), which cancels most of the latch NMOS offset. The precharge devices are
* long so that their level stays below that one even 4 sigma off (the kit
* scales nfet_01v8 mismatch up by 4 at minimum size). A PMOS precharge of DA,
* DB to VDD cost 0.4 ns at ss_cold; leaving them to the latch NMOS alone let
* the latch flip during reset at ss_cold (outputs glitched high).
xckn CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckp CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr3 VDD CLKB DA VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xr4 VDD CLKB DB VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* low-threshold output inverters
xi1n OUTP OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi1p OUTP OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xi2n OUTN OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi2p OUTN OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends comparator
