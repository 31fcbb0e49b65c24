* one closed switch with 5 mV across it about 1.3 V

.include "header.spice"
.include "cells.spice"

Vdd vdd 0 3.3
Vss vss 0 0
Vphi2 phi2 0 3.3
xdut vdd vss phi2 integrator
Vct xdut.ct 0 1.3025
Vsum xdut.vsum 0 1.2975

.control
set num_threads=1
op
let current = -i(Vct)
echo "hand_current = $&current"
.endc
.end
