* integrator off current and wake-up

.include "header.spice"
.include "cells.spice"

* Every node gets a 1e12 Ohm shunt, so that a netlist with a floating gate,
* such as an opened power-down input, still has an operating point. Each
* shunt adds under 10 pA.
.option method=gear rshunt=1e12

* Timing of the off run, in which pd rises at t_pd and rst at t_rst. Its t0
* lies past its end, so that no clock edge falls in the off current's window.
* The control section sets wake_run to 1 and starts the wake-up run in
* power-down and reset instead, with pd falling at t0.
.param t_pd=0.5u t_rst=1u t0=3u wake_run=0

* supplies and reference current
*
* The reference diode stands for the chip's shared bias generator, so it sits
* on a supply of its own and stays on in power-down. The source device sits
* on the measured vdd, and its current stops when the ibias branch opens.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddref vddref 0 {vdd}
Iref pref 0 2u
Xsrcref pref pref vddref vddref sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1
Xsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1

* references and input through the column buffer's 2 kOhm
*
* Both halves of Cs take vrefp in every phase 2 and the input sits 1 V above
* it, so every cycle after its reset steps the output from vcm up by 1 V.
Vcm vcm 0 1.3
Vrefp vrefp 0 1.725
Vrefn vrefn 0 0.875
Vsource source 0 2.725
Rsource source vin 2k
Vdaca daca 0 {vdd}
Vdacb dacb 0 {vdd}

* power-down from t_pd to t0
Vpd pd 0 pwl(0 {wake_run * vdd} {t_pd} {wake_run * vdd} {t_pd + 0.5n} {vdd} {t0} {vdd} {t0 + 0.5n} 0)

* clock phases at 10 MHz from t0
*
* Each phase is a clock that runs from t0 in series with a level that holds
* it until then. With stop_phase = 1 the clocks stand in phase 1 (phi1 high),
* with stop_phase = 2 in phase 2, and each level hands over to its clock in
* the same half nanosecond. The complements follow through B sources.
Vphi1 phi1 phi1_stop pulse(0 {vdd} {t0} 0.5n 0.5n 46.5n 100n)
Vphi1stop phi1_stop 0 pwl(0 {vdd * (2 - stop_phase)} {t0} {vdd * (2 - stop_phase)} {t0 + 0.5n} 0)
Vphi1d phi1d phi1d_stop pulse(0 {vdd} {t0} 0.5n 0.5n 47.5n 100n)
Vphi1dstop phi1d_stop 0 pwl(0 {vdd * (2 - stop_phase)} {t0} {vdd * (2 - stop_phase)} {t0 + 0.5n} 0)
Vphi2 phi2 phi2_stop pulse(0 {vdd} {t0 + 50n} 0.5n 0.5n 46.5n 100n)
Vphi2stop phi2_stop 0 pwl(0 {vdd * (stop_phase - 1)} {t0 - 3n} {vdd * (stop_phase - 1)} {t0 - 2.5n} 0)
Vphi2d phi2d phi2d_stop pulse(0 {vdd} {t0 + 50n} 0.5n 0.5n 47.5n 100n)
Vphi2dstop phi2d_stop 0 pwl(0 {vdd * (stop_phase - 1)} {t0 - 2n} {vdd * (stop_phase - 1)} {t0 - 1.5n} 0)
Bphi1n phi1_n 0 v = {vdd} - v(phi1)
Bphi1dn phi1d_n 0 v = {vdd} - v(phi1d)
Bphi2n phi2_n 0 v = {vdd} - v(phi2)
Bphi2dn phi2d_n 0 v = {vdd} - v(phi2d)

* reset
*
* rst rises 0.5 us into power-down, before the off current's window, because
* the output's swing from above vdd to vcm draws about 80 fC from vdd. It is
* held until the 30 ns reset of the cycle that starts 0.6 us after t0, and
* every cycle from then on starts with a 30 ns reset. The held level ends
* 10 ns into that reset, so the two never cross. With rst_held = 1, rst stays
* high throughout the wake-up run.
Vrsthold rst_hold 0 pwl(0 {wake_run * vdd} {t_rst} {wake_run * vdd} {t_rst + 0.5n} {vdd} {t0 + 0.61u} {vdd} {t0 + 0.61u + 0.5n} 0)
Vrstcycle rst_cycle 0 pulse(0 {vdd} {t0} 0.5n 0.5n 29.5n 100n)
Brst rst 0 v = max(max(v(rst_hold), v(rst_cycle)), {rst_held * wake_run * vdd})

xdut vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst
+ pd vout integrator
Cnext vout 0 0.25p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* off run: active, then pd from 0.5 us with the clocks stopped
*
* Nothing switches after pd rises, so a 10 ns step serves.
tran 10n 2.5u
meas tran vdd_active avg i(vdd) from=0.2u to=0.5u
meas tran vdd_off avg i(vdd) from=1.5u to=2.5u
let i_active_static_ua = -1e6 * vdd_active
let i_off_na = -1e9 * vdd_off
echo "i_active_static_ua = $&i_active_static_ua"
echo "i_off_na = $&i_off_na"

* wake-up run from the operating point of the off state
*
* By 2.5 us the off run has every node that matters clamped or in reset, so
* the operating point of the off state stands for its end. pd falls at
* t0 = 0.1 us, and the clocked part runs at a 1 ns step, ngspice placing its
* own points at the edges.
alterparam wake_run=1
alterparam t_pd=10n
alterparam t_rst=10n
alterparam t0=0.1u
reset
tran 1n 3.1u
wrdata power_wave.txt v(vout) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc)
meas tran vdd_final avg i(vdd) from=2.6u to=3.1u
let i_final_ua = -1e6 * vdd_final
echo "i_final_ua = $&i_final_ua"
.endc
.end
