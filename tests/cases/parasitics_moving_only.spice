* sigdac_array, extracted by Magic
.subckt sigdac_array TOPP TOPN VREF VSS
Cw1 TOPP bp_a1u 4e-14
Cw4 bn_a1l TOPN 3e-14
X0 TOPP bp_a1u sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 TOPN VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends
