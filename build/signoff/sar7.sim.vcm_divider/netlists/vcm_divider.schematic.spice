* vcm_divider
.subckt vcm_divider VREF VCM VSS
xrtop VREF VCM VSS sky130_fd_pr__res_high_po w=0.35 l=52
xrbot VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=52
xcdec1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vcm_divider
