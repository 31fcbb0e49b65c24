* no Csb
X1 ct cba sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=5
X3 vsum vout sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=10
