* small cell for the hand sum of the gain bench
.subckt small vdd vss lo col
X1 s vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 o lo s vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.3 as=0.2 ps=1.3 w=0.84 l=0.5
X3 vss s sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
X4 f s vdd vss sky130_fd_pr__nfet_03v3_nvt ad=0.45 pd=1.9 as=0.45 ps=2.9 w=1 l=0.6
X5 o vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 s vss 2e-15
Cw1 s f 1.5e-15
Cw2 o s 1f
Cw3 o vss 5e-15
Cw4 lo s 0.4f
Cw5 col f 3e-15
.ends small
