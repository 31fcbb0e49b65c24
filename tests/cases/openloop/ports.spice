* integrator stub that lacks the pd port
.subckt integrator vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst vout
Rsum vsum vss 1g
Rbias ibias vss 100k
Rvbn vbn vss 1g
Rvbr vbr vss 1g
Rvbnc vbnc vss 1g
Rvbncr vbncr vss 1g
Rvbpc vbpc vss 1g
Rvbpr vbpr vss 1g
Bgain raw vss v = pwl(v(vcm)-v(vsum), -2,-0.5, -1.8e-4,0, 1.5e-4,3.3, 2,3.8)
Rpole raw slow 1k
Cpole slow vss 79.6n
Ebuf vout vss slow vss 1
.ends
