* two closed switches in series held at 1.3 V for the probes

.include "header.spice"
.include "cells.spice"

Vdd vdd 0 3.3
Vss vss 0 0
Vphi2 phi2 0 3.3
xdut vdd vss phi2 integrator

* both ends held through 1 MOhm
Vhold hold 0 1.3
Rholdct hold xdut.ct 1meg
Rholdtail hold xdut.tail 1meg

* output that the probe deck reads
Vout vout 0 1.8
