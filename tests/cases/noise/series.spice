* two closed switches in series, ct to vsum to tail
.subckt integrator vdd vss phi2
Xs3n ct phi2 vsum vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1
Xsw vsum phi2 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=1
.ends integrator
