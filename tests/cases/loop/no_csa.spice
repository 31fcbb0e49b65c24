* no Csa, its units left on the old single bottom plate
X1 ct cb sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=5
X2 ct cbb sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=5
X3 vsum vout sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=10
