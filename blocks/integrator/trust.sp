* integrator operating points against the design record

.include "header.spice"
.include "cells.spice"

* supplies and reference current
*
* The reference diode stands for the chip's shared bias generator, so it sits
* on a supply of its own.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddref vddref 0 {vdd}
Iref pref 0 2u
Xsrcref pref pref vddref vddref sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1
Xsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1

* inputs, references and the middle DAC code
Vcm vcm 0 1.3 ac 1
Vsource source 0 1.8
Rsource source vin 2k
Vrefp vrefp 0 1.725
Vrefn vrefn 0 0.875
Vdaca daca 0 {vdd}
Vdacb dacb 0 0

* clock levels of phase 1, changed to phase 2 by the control lines
Vphi1 phi1 0 {vdd}
Vphi1n phi1_n 0 0
Vphi1d phi1d 0 {vdd}
Vphi1dn phi1d_n 0 0
Vphi2 phi2 0 0
Vphi2n phi2_n 0 {vdd}
Vphi2d phi2d 0 0
Vphi2dn phi2d_n 0 {vdd}
Vrst rst 0 0
Vpd pd 0 0

xdut vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst pd vout integrator
Cnext vout 0 0.25p

* DC paths of the held bias lines
*
* In phase 1 the hold switches join each line to its branch. In phase 2 the
* lines would float, so each is tied to its branch through 10 MOhm as in the
* openloop bench.
Rheldn xdut.vbn xdut.vbr 10meg
Rheldnc xdut.vbnc xdut.vbncr 10meg
Rheldpc xdut.vbpc xdut.vbpr 10meg

* DC-only loop that holds the output at the middle of its range
*
* The inductor is open at the frequencies of the AC runs, so the summing node
* carries only the design load there. The start-up latch is bistable in an
* operating point, so it is started cleared as in operation.
Eloop servo 0 vol='1.3 + 0.3 * tanh((v(vout) - 1.8) / 0.3)'
Lloop servo xdut.vsum 1e9
.nodeset v(xdut.wake)=0
