* wiring case of the sizing tests, in the form of an extracted netlist
.subckt integrator vdd vss vout
Cw0 vout vss 100f
Cw1 vout vsum 50f
Cw2 vsum vss 20f
Cw3 ct vsum 10f
Cw4 ct cba 30f
Cw5 x vss 5f
Cw6 ct vout 8f
.ends
