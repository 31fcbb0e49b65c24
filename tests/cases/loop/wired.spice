* split sampling capacitor with wiring capacitance
X1 ct cba sky130_fd_pr__cap_mim_m3_1 l=6.3 w=6.3 m=6
X2 ct cbb sky130_fd_pr__cap_mim_m3_1 l=6.3 w=6.3 m=6
X3 vsum vout sky130_fd_pr__cap_mim_m3_1 l=6.3 w=6.3 m=12
C0 ct cba 3.4e-14
C1 cba vsum 5f
C2 vsum cbb 1.05e-14
C3 cbb ct 34f
C4 vout vsum 64.3f
C5 ct vout 8.3f
C6 ct vss 37f
