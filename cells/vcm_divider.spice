.subckt vcm_divider VREF VCM VSS
* DIVIDER
* About 2 x 10k of poly, 60 uA from VREF. The resets draw about 3 uA from VCM,
* a little over half of which vcm_replenish returns, so the legs are equal.
xrtop VREF VCM VSS sky130_fd_pr__res_high_po w=0.35 l=11
xrbot VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11

* DECOUPLING
* about 10 pF of MIM to VSS, so neither VDD bounce nor a channel RC reaches
* VCM, and a reset dips it by under 10 mV
xc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc8 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends vcm_divider
