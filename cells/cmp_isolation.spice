.subckt cmp_isolation TOPP TOPN CMPP CMPN VCM ISO RST RSTB VDD VSS
* ISOLATION
* The boost follows VOUT and draws its charge there, so VOUT is the 3 pF top
* plate, not the 0.15 pF bus. A short unboosted lead, because the bus meets the
* top plate within tens of ps and the switch must be fully boosted before P1.
xisop CMPP TOPP ISO VDD VSS bootstrap_switch lead=0.15 lead_w=3
xison CMPN TOPN ISO VDD VSS bootstrap_switch lead=0.15 lead_w=3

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
