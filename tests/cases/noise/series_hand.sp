* two closed switches in series with 5 mV across each in turn about 1.3 V

.include "header.spice"
.include "cells.spice"

Vdd vdd 0 3.3
Vss vss 0 0
Vphi2 phi2 0 3.3
xdut vdd vss phi2 integrator
Vct xdut.ct 0 1.3025
Vsum xdut.vsum 0 1.2975
Vtail xdut.tail 0 1.2975

.control
set num_threads=1
op
let current = -i(Vct)
echo "hand_first = $&current"
alter Vct dc = 1.3025
alter Vsum dc = 1.3025
op
let current = i(Vtail)
echo "hand_second = $&current"
.endc
.end
