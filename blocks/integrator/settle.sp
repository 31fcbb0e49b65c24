* integrator settling and active current

.include "header.spice"
.include "cells.spice"

.option method=gear

* cycle period, set again by the control section for each run
.param period=250n

* supplies and reference current
*
* The reference diode stands for the chip's shared bias generator, so it sits
* on a supply of its own and its current is not counted.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddref vddref 0 {vdd}
Iref pref 0 2u
Xsrcref pref pref vddref vddref sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1
Xsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1

* references and input through the column buffer's 2 kOhm
*
* Both halves of Cs take vrefp in every phase 2, so an input of vrefp + 1 V
* steps the output up by 1 V and vrefp - 1 V steps it down. The input
* alternates from cycle to cycle. It moves 2 ns before each phase 1, after
* the end of phase 2 that the settling time is read against.
Vcm vcm 0 1.3
Vrefp vrefp 0 1.725
Vrefn vrefn 0 0.875
Vsource source 0 pulse(2.725 0.725 {period - 2n} 0.5n 0.5n {period - 0.5n} {2 * period})
Rsource source vin 2k
Vdaca daca 0 {vdd}
Vdacb dacb 0 {vdd}

* clock phases
*
* The phases keep their 10 MHz edges, phi2 rising at 50 ns. In the settling
* run the period is 250 ns, so phase 2 is held for 197 ns. rst is high only
* in the first cycle and falls 20 ns before phase 2.
Vphi1 phi1 0 pulse({vdd} 0 47n 0.5n 0.5n {period - 47.5n} {period})
Vphi1n phi1_n 0 pulse(0 {vdd} 47n 0.5n 0.5n {period - 47.5n} {period})
Vphi1d phi1d 0 pulse({vdd} 0 48n 0.5n 0.5n {period - 48.5n} {period})
Vphi1dn phi1d_n 0 pulse(0 {vdd} 48n 0.5n 0.5n {period - 48.5n} {period})
Vphi2 phi2 0 pulse(0 {vdd} 50n 0.5n 0.5n {period - 53.5n} {period})
Vphi2n phi2_n 0 pulse({vdd} 0 50n 0.5n 0.5n {period - 53.5n} {period})
Vphi2d phi2d 0 pulse(0 {vdd} 50n 0.5n 0.5n {period - 52.5n} {period})
Vphi2dn phi2d_n 0 pulse({vdd} 0 50n 0.5n 0.5n {period - 52.5n} {period})
Vrst rst 0 pwl(0 {vdd} 30n {vdd} 30.5n 0)
Vpd pd 0 0

* start-up latch
*
* The operating point at 0 s is in reset with pd low, where the start-up
* latch could hold either state. It starts cleared, as in every conversion
* after the first reset that follows a power-down.
.ic v(xdut.wake)=0

xdut vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst
+ pd vout integrator
Cnext vout 0 0.25p

.control
set num_threads=1

* two steps, each in a phase 2 held for 197 ns
set wr_vecnames
set wr_singlescale
tran 0.2n 500n
wrdata settle_steps.txt v(vout) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc)

* ten 10 MHz cycles of alternating steps after a first cycle from reset
*
* The mean current at a 1 ns step differed from that at 0.2 ns by 0.03 % on
* the extracted layout at tt, and the run takes about half the time.
alterparam period=100n
reset
tran 1n 1100n
meas tran vdd_mean avg i(vdd) from=100n to=1100n
let i_active_ua = -1e6 * vdd_mean
echo "i_active_ua = $&i_active_ua"

* mean current that the clock and select drivers deliver
*
* Each driver's supply gives only the charge that flows into the block, so
* only the part of each source's current that leaves the source is counted.
* The select lines are charged from phi2d and phi2d_n. daca and dacb are
* held in this run, so they deliver only leakage.
let clocks = 0 * time
foreach source Vphi1 Vphi1n Vphi1d Vphi1dn Vphi2 Vphi2n Vphi2d Vphi2dn Vrst
  let clocks = clocks + (abs(i($source)) - i($source)) / 2
end
let selects = 0 * time
foreach source Vdaca Vdacb
  let selects = selects + (abs(i($source)) - i($source)) / 2
end
meas tran clock_mean avg clocks from=100n to=1100n
meas tran select_mean avg selects from=100n to=1100n
let i_clock_ua = 1e6 * clock_mean
let i_select_ua = 1e6 * select_mean
echo "i_clock_ua = $&i_clock_ua"
echo "i_select_ua = $&i_select_ua"
.endc
.end
