* summary case
* One amplifying transistor, one closed switch in series with a resistor and
* two resistors at the top level, for the noise summary case summary.txt

.subckt cell vdd vss vin vout
Xm2 vout vin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=2
Xs3n vout vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Rswitch1 mid vss 200k
.ends

Vdd vdd 0 3.3
Vin gate 0 1.2 ac 1
Rheldn gate vin 100k
xdut vdd 0 vin vout cell
Rload vdd vout 20k
Cload vout 0 1p
