* one closed switch from ct to vsum
.subckt integrator vdd vss phi2
Xs3n ct phi2 vsum vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1
.ends integrator
