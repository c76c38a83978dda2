.subckt mid_reference MIDP MIDN VCM RST RSTB VDD VSS
* HOLD CAPACITORS
* About 1 pF each: one REF gate's kick then moves it as far as three SIG
* gates move the 3 pF top plate, so CMP_MID's pairs share a common mode.
xcp MIDP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn MIDN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RESET TO VCM
xmrstpn MIDP RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstpp MIDP RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstnn MIDN RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstnp MIDN RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwire_midp MIDP VSS 5f
cwire_midn MIDN VSS 5f
.ends mid_reference
