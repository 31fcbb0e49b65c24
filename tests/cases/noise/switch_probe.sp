* one closed switch held at 1.3 V for the probe

.include "header.spice"
.include "cells.spice"

Vdd vdd 0 3.3
Vss vss 0 0
Vphi2 phi2 0 3.3
xdut vdd vss phi2 integrator

* channel held through 1 MOhm on each end
*
* The 2 MOhm path around the switch lowers the probed value by 0.05 %.
Vhold hold 0 1.3
Rholdct hold xdut.ct 1meg
Rholdsum hold xdut.vsum 1meg

* output that the probe deck reads
Vout vout 0 1.8
