* integrator noise per sample, phase 2 network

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

* references and input through the column buffer's 2 kOhm
*
* The code is the middle level, one half of Cs on each reference. vcm is the
* input of the noise analysis, so it carries an AC value.
Vcm vcm 0 1.3 ac 1
Vrefp vrefp 0 1.725
Vrefn vrefn 0 0.875
Vsource source 0 1.8
Rsource source vin 2k
Vdaca daca 0 {vdd}
Vdacb dacb 0 0

* clock levels of phase 2
Vphi1 phi1 0 0
Vphi1n phi1_n 0 {vdd}
Vphi1d phi1d 0 0
Vphi1dn phi1d_n 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2n phi2_n 0 0
Vphi2d phi2d 0 {vdd}
Vphi2dn phi2d_n 0 0
Vrst rst 0 0
Vpd pd 0 0

xdut vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst pd vout integrator
Cnext vout 0 0.25p

* DC paths of the held bias lines
*
* Each line is tied to its branch through 10 MOhm as in the openloop bench.
* The resistors stay in the noise analysis, because their noise stands for
* the kT/C noise that each line samples in phase 1.
Rheldn xdut.vbn xdut.vbr 10meg
Rheldnc xdut.vbnc xdut.vbncr 10meg
Rheldpc xdut.vbpc xdut.vbpr 10meg

* DC-only loop that holds the output at the middle of its range
*
* The inductor is open over the whole sweep, and neither it nor the
* controlled source adds noise. The start-up latch is bistable in an
* operating point, so it is started cleared as in operation.
Eloop servo 0 vol='1.3 + 0.3 * tanh((v(vout) - 1.8) / 0.3)'
Lloop servo xdut.vsum 1e9
.nodeset v(xdut.wake)=0
