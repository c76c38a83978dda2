.subckt cmp_isolation TOPP TOPN CMPP CMPN VCM ISO ISOB RST RSTB VDD VSS
* ISOLATION
* The comparators kick their gates by tens of fC when they fire. A switch of
* about 100 ohm hands that charge to the 3 pF top plate within 20 ps, before
* the latch has decided. Low-threshold devices, because at ss_cold a regular
* pair leaves the top plate near 1 V with under 0.2 V of overdrive.
xmisopn TOPP ISO CMPP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmisopp TOPP ISOB CMPP VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmisonn TOPN ISO CMPN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmisonp TOPN ISOB CMPN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* RESET TO VCM
* the buses end a conversion near VCM, so a small gate is enough
xmrstpn CMPP RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstpp CMPP RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstnn CMPN RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstnp CMPN RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated bus routing to three comparators
cwire_cmpp CMPP VSS 10f
cwire_cmpn CMPN VSS 10f
.ends cmp_isolation
