* integrator feedback DAC steps

.include "header.spice"
.include "cells.spice"

.option method=gear

* reference levels and one input a code
*
* Each input sits above its code's reference, so that every output step
* rises from vcm and the four steps differ (0.6, 0.7, 0.85 and 1 V).
.param vcm=1.3 vrefp=1.725 vrefn=0.875
.param vin00=1.475 vin01=2.0 vin10=2.15 vin11=2.725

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
* The input moves 20 ns into each phase 2, while both bottom plates sit on
* the references, so the next phase 1 samples a settled source.
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vsource source 0 pwl(0 {vin00} 70n {vin00} 71n {vin01} 170n {vin01} 171n {vin10}
+ 270n {vin10} 271n {vin11})
Rsource source vin 2k

* clock phases at 10 MHz
*
* The phase 1 clocks and rst start high, so the operating point at 0 s is
* already in reset with both plates sampling. rst falls 20 ns before phase 2,
* because opening the reset switch kicks the summing node by about 100 mV and
* the OTA needs most of that time to recover.
Vphi1 phi1 0 pulse({vdd} 0 47n 0.5n 0.5n 52.5n 100n)
Vphi1n phi1_n 0 pulse(0 {vdd} 47n 0.5n 0.5n 52.5n 100n)
Vphi1d phi1d 0 pulse({vdd} 0 48n 0.5n 0.5n 51.5n 100n)
Vphi1dn phi1d_n 0 pulse(0 {vdd} 48n 0.5n 0.5n 51.5n 100n)
Vphi2 phi2 0 pulse(0 {vdd} 50n 0.5n 0.5n 46.5n 100n)
Vphi2n phi2_n 0 pulse({vdd} 0 50n 0.5n 0.5n 46.5n 100n)
Vphi2d phi2d 0 pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
Vphi2dn phi2d_n 0 pulse({vdd} 0 50n 0.5n 0.5n 47.5n 100n)
Vrst rst 0 pulse({vdd} 0 30n 0.5n 0.5n 69.5n 100n)
Vpd pd 0 0

* selects 00, 01, 10, 11, changed 5 ns into phase 1
Vdaca daca 0 pwl(0 0 205n 0 205.5n {vdd})
Vdacb dacb 0 pwl(0 0 105n 0 105.5n {vdd} 205n {vdd} 205.5n 0 305n 0 305.5n {vdd})

* start-up latch
*
* The operating point at 0 s is in reset with pd low, where the start-up
* latch could hold either state. It starts cleared, as in every conversion
* after the first reset that follows a power-down.
.ic v(xdut.wake)=0

xdut vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst
+ pd vout integrator
Cnext vout 0 0.25p

* run four cycles
.tran 0.2n 400n

* read the voltage across Ci before and at the end of each phase 2
.meas tran start_00 find par('v(vout)-v(xdut.vsum)') at=49.8n
.meas tran end_00 find par('v(vout)-v(xdut.vsum)') at=96.9n
.meas tran start_01 find par('v(vout)-v(xdut.vsum)') at=149.8n
.meas tran end_01 find par('v(vout)-v(xdut.vsum)') at=196.9n
.meas tran start_10 find par('v(vout)-v(xdut.vsum)') at=249.8n
.meas tran end_10 find par('v(vout)-v(xdut.vsum)') at=296.9n
.meas tran start_11 find par('v(vout)-v(xdut.vsum)') at=349.8n
.meas tran end_11 find par('v(vout)-v(xdut.vsum)') at=396.9n

* read the input and references that each phase 2 integrates
.meas tran input_00 find v(source) at=49.8n
.meas tran input_01 find v(source) at=149.8n
.meas tran input_10 find v(source) at=249.8n
.meas tran input_11 find v(source) at=349.8n
.meas tran level_p find v(vrefp) at=349.8n
.meas tran level_n find v(vrefn) at=349.8n

.control
set num_threads=1
.endc
.end
