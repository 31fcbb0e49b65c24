* integrator stub without Csb
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {2e-15*w*l}
.ends
.subckt integrator vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst pd vout
.model clocked sw vt=1.65 vh=0.1 ron=100 roff=1e12
.model inverted sw vt=-1.65 vh=0.1 ron=100 roff=1e12
S1 ct vcm phi1 vss clocked
S2 cba vin phi1d vss clocked
S3 cbb vin phi1d vss clocked
S4 ct vsum phi2 vss clocked
S5 cba refa phi2d vss clocked
S6 cbb refb phi2d vss clocked
S7 refa vrefp daca vss clocked
S8 refa vrefn vss daca inverted
S9 refb vrefp dacb vss clocked
S10 refb vrefn vss dacb inverted
S11 vout vsum rst vss clocked
Xcsa ct cba sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
Xci vsum vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=20
Eamp vout vss vcm vsum 1e5
Rbias ibias vss 100k
.ends
