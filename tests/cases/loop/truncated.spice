* truncated in the middle of a capacitor line
X1 ct cba sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=5
X2 ct cbb sky130_fd_pr__cap_mim_m3_1 l=7 w=
