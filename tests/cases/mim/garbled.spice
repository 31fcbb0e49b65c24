* garbled width
X1 ct cba sky130_fd_pr__cap_mim_m3_1 l=6.45 w=six
X2 vsum vout sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
