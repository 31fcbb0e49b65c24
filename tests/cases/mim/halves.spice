* split sampling capacitor, halves of six units and Ci of twelve
.subckt part vdd vss
X1 ct cba sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45 m=2
X2 ct cba sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45 m=4
X3 ct cbb sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45 m=6
X4 vsum vout sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45 m=12
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
* a comment that names sky130_fd_pr__cap_mim_m3_1 is not a capacitor
.ends
