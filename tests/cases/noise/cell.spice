* reduced integrator with one switch on each pair of phase 2
.subckt integrator vdd vss vin vrefp vrefn vcm phi1 phi2 phi2_n vout
Xm1 n1 vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=5
Xm2 n2 vsum tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=5
Xmbanka tail phi2 bank vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=3
Xmbankb bank phi2 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=3
Xs1n ct phi1 vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1
Xs3n ct phi2 vsum vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1
Xs3p ct phi2_n vsum vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=1
Xs4an cba selpa vrefp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=3
Xs5bn cbb selnb vrefn vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=3
Xcsa ct cba sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=6
Xcsb ct cbb sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=6
Xci vsum vout sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=12
C0 ct vss 37f
.ends integrator
