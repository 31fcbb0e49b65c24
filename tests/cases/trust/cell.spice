* trust test cell, written for the trust tests in the form of an extracted netlist
.subckt tiny vdd vss vin vout
X0 vout vin tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.05 pd=11.22 as=3.05 ps=11.22 w=5 l=1
X1 tail vin vout vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.05 pd=11.22 as=3.05 ps=11.22 w=5 l=1
X2 tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.05 pd=11.22 as=3.05 ps=11.22 w=5 l=2
X3 vout vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.22 pd=5.22 as=1.22 ps=5.22 w=2 l=8
X4 vbn phi vbr vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.05 pd=11.22 as=3.05 ps=11.22 w=5 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.05 pd=11.22 as=3.05 ps=11.22 w=5 l=2
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.05 pd=11.22 as=3.05 ps=11.22 w=5 l=1
Cw0 vout vss 1.5e-16
.ends
