* sigdac_array, extracted by Magic
Cw0 TOPP VSS 2.0e-14
Cw1 TOPP bp_a1u 4e-14
Cw2 VREF TOPP 5f
X0 TOPP bp_a1u sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends
