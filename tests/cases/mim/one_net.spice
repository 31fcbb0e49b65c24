* capacitor line with one net
X1 ct sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
