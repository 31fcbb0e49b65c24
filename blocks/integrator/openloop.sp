* integrator open-loop gain and unity-gain frequency

* supplies and reference current
*
* The source is a long PMOS because its drain sits about 1.2 V below the
* reference diode's. At L = 2 um it delivered 5 % too much, at 8 um 1 %.
* The reference diode stands for the chip's shared bias generator, so it
* sits on a supply of its own.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddref vddref 0 {vdd}
Iref pref 0 2u
Xsrcref pref pref vddref vddref sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1
Xsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 m=1

* inputs and clock levels held static
Vcm vcm 0 1.3 ac 1
Vin vin 0 1.8
Vrefp vrefp 0 1.725
Vrefn vrefn 0 0.875
Vphi1 phi1 0 {vdd}
Vphi1n phi1_n 0 0
Vphi1d phi1d 0 {vdd}
Vphi1dn phi1d_n 0 0
Vphi2 phi2 0 0
Vphi2n phi2_n 0 {vdd}
Vphi2d phi2d 0 0
Vphi2dn phi2d_n 0 {vdd}
Vdaca daca 0 {vdd}
Vdacb dacb 0 0
Vrst rst 0 0
Vpd pd 0 0

xdut vdd vss vin vrefp vrefn vcm ibias phi1 phi1_n phi1d phi1d_n phi2 phi2_n phi2d phi2d_n daca dacb rst pd vout integrator
Cnext vout 0 0.25p

* DC paths of the held bias lines
*
* Each bias line floats through phase 2 on its decoupling capacitor, at the
* level its branch gave it in phase 1. With phi1 low, the operating point of
* the phase 2 network would leave the lines to the leakage of the off
* devices, so each is tied to its branch through 10 MOhm, which is open at
* the frequencies of the sweep.
Rheldn xdut.vbn xdut.vbr 10meg
Rheldnc xdut.vbnc xdut.vbncr 10meg
Rheldpc xdut.vbpc xdut.vbpr 10meg

* DC-only loop that holds the output at the target level
*
* The servo is bounded to vcm +/- 0.3 V, so it cannot forward-bias the
* summing node's junctions and lock the operating point there.
Vtarget target 0 1.3
Eloop servo 0 vol='1.3 + 0.3 * tanh((v(vout) - v(target)) / 0.3)'
Lloop servo xdut.vsum 1e9
Cloop xdut.vsum 0 1

.control
set num_threads=1

* Withhold the results when the output misses a level. A cell without a
* node vsum leaves xdut.vsum as a new top-level node, so the servo drives
* nothing and the gain would be taken wherever the cell happens to sit.
set held = 1
foreach level 1.3 1.8 2.3
  alter Vtarget dc = $level
  op
  echo "vout_at_$level = $&v(vout)"
  if abs(v(vout) - $level) > 0.05
    echo "output not held at $level V"
    set held = 0
  end
  ac lin 1 10 10
  let gain = db(v(vout) / (v(vcm) - v(xdut.vsum)))
  echo "gain_at_$level = $&gain"
end

* pick the least gain of the three output levels
let lowest = ac1.gain
if ac2.gain < lowest
  let lowest = ac2.gain
end
if ac3.gain < lowest
  let lowest = ac3.gain
end
if $held
  echo "gain_db = $&lowest"
end

* close phase 2 for the design load and free the summing node
alter Vtarget dc = 1.8
alter Vphi1 dc = 0
alter Vphi1n dc = 3.3
alter Vphi1d dc = 0
alter Vphi1dn dc = 3.3
alter Vphi2 dc = 3.3
alter Vphi2n dc = 0
alter Vphi2d dc = 3.3
alter Vphi2dn dc = 0
alter Cloop = 1e-18
op
if abs(v(vout) - 1.8) > 0.05
  echo "output not held at 1.8 V with phase 2 closed"
  set held = 0
end
ac dec 50 100k 1g
let loop = db(v(vout) / (v(vcm) - v(xdut.vsum)))
meas ac ugf_hz when loop = 0
let ugf_mhz = ugf_hz / 1e6
let phase = 180 / pi * cph(v(vout) / (v(vcm) - v(xdut.vsum)))
meas ac phase_at_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
if $held
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
