.subckt vcm_divider VREF VCM VSS
* DIVIDER
* 2 x 30k of poly, 20 uA from VREF. The resets draw little from VCM, because
* every node they return to VCM ends a conversion within millivolts of it.
xrtop VREF VCM VSS sky130_fd_pr__res_high_po w=0.35 l=33
xrbot VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=33

* DECOUPLING
* about 5 pF of MIM to VSS, so neither VDD bounce nor a channel RC reaches VCM
xc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends vcm_divider
