* wiring capacitor with a garbled value
X1 ct cba sky130_fd_pr__cap_mim_m3_1 l=6.3 w=6.3 m=6
C0 ct cba 3.4x
