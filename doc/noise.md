# Noise of the first integrator

The integrator's noise per sample, referred to its input, is 103.7 uV to 140.6 uV over the corners and at most
120.8 uV over 30 mismatch samples at tt, against 150 uV. The sizing aimed at 135 uV at ff/85 C, 10 %
under the limit, and missed it: the bench gives 140.6 uV there. Every figure in this document comes from the
extracted layout in the sign-off of the clean-clone CI run of commit b422b77 unless a run of its own is named.

## How the bench measures it

The `noise` bench (`blocks/integrator/noise.tcl` with the testbench `blocks/integrator/noise.sp`) holds the block
in phase 2 with the middle DAC code, the output held at 1.8 V by a DC-only loop, and each held bias line tied to its
branch through 10 MOhm. It runs in two ngspice processes.

1. The first finds the closed switches. A transistor whose gate is a control net (a clock, a select, `rst`, `pd`,
   `wake` or their complements) is closed when that net's level turns it on. The run checks that each control
   net sits within 0.1 V of its rail and the output within 50 mV of 1.8 V, and a DC sweep of three points then
   drives 1 uA through every closed net pair at once, one way and then the other, to find each on-resistance.
   Each closed switch is the only DC path between its two nets apart from current sources and off devices, so
   each probe's current returns through its own switch. At tt the probes together gave the values of probes run
   one pair at a time within 0.1 %. The same run measures Cs at the corner on copies of the MiM halves with a
   1 MHz AC source.
2. The second runs `.noise` across Ci (`v(vout)` minus `v(xdut.vsum)`) from 1 kHz to 10 GHz on a copy of the
   netlist in which each closed pair is joined by a resistor of its probed value, and each of its transistors keeps
   its junctions with its gate moved to the rail that turns it off. The kit gives a fully-on thick-oxide
   transistor negative thermal noise, so a closed switch left in would read low or as nan.

The integrated noise across Ci is divided by Cs/Ci, read from the MiM areas of the extracted netlist, and kT/Cs of
the phase 1 sampling is added in quadrature, with Cs at the corner and T at the corner's temperature.

| Figure | Meaning |
|---|---|
| `vn_in_uv` | input-referred noise per sample, the row's figure |
| `vn_out_uv` | the same at the output, `vn_in_uv` times Cs/Ci |
| `vn_ci_uv` | the `.noise` part across Ci alone |
| `vn_ktc_uv` | kT/Cs |
| `contributor1_uv` to `contributor3_uv` | the three largest groups, fingers on the same nets added, referred to the input |

The run fails on a nan or a missing value, on a line of the noise summary or of the netlist that it cannot read, on
a control net or output off its level, on a required switch (top plate, both reference switches and the bank
switch) that is not found closed, on a probe of 1 MOhm or more, on a negative part above 1 % of the total, on parts
that do not add up to the total within 1 %, and when the density at 10 GHz times 10 GHz exceeds 1 % of the total.

At tt on the layout of the start-up work (commit e15eee3), `.noise` with the switches still drawn as transistors
gave 104.3 uV across Ci, and the bench's method gave 106.0 uV. The top-plate switch, 813 Ohm, then gives 27.0 uV.

`tests/noise.test` holds the method against a hand kT/C of one RC (within 5 %), the probed resistance of one switch
against a separate operating point with 5 mV across it (817.7 Ohm against 819.4 Ohm), two switches in series probed
together against the same (818.6 Ohm and 2043.1 Ohm against 819.4 Ohm and 2045.2 Ohm), and the failures above.

## Where the noise comes from

At ff/85 C the noise across Ci is 118.5 uV. The input pair gives 70 % of it in power (71.0 uV and 69.2 uV from its
two halves), the mirror 14 % (32.4 uV and 29.6 uV), the top-plate switch 6.7 % (30.8 uV from its 878 Ohm), the bank
3.7 % (22.9 uV) and the NMOS cascodes 2.7 %. Each held-line resistor adds under 8 uV. kT/Cs adds 75.7 uV with Cs at
0.863 pF, for 140.6 uV in all (the bench run on the netlist and header of the ff/85 C run of a local sign-off of
this design, with its parts grouped by nets). The plan expected about a third of the OTA's noise in the NMOS cascodes, from a probe with the
switches still drawn as transistors. With the switches replaced, the cascodes carry under 3 % and the pair carries
most of it.

## Sizing for margin

The sizing (`pausize size integrator`) estimates the noise at every corner and at ss/85 C from the pair and the
mirror, 2 gamma kT (1 + gm7/gm1) (1 - beta)^2 / (beta CL) across Ci with gamma = 1, plus kT/Cs. It leaves out the
switches, the bank, the cascodes and the held lines, so it errs low: 114.1 uV against 120.5 uV at tt, and 132.2 uV
against 140.6 uV at ff/85 C, where it reports the 135 uV margin as kept although the bench misses it.

The pair's share is set by the load and the feedback factor, not by its gm, so it can be lowered only by a heavier
load, which slows settling at ss/85 C, or by less capacitance on the summing node. With kT/Cs at 75.7 uV and the pair
at about 98 uV across Ci at ff/85 C, 135 uV leaves about 53 uV for everything else together. Three attempts were
recorded, each on an extracted layout of this work at ff/85 C with nominal devices.

| Attempt | Noise at ff/85 C | Kept |
|---|---|---|
| The layout of commit e15eee3 | 145.3 uV | |
| Mirror at gm/ID 7 instead of 11, 6 fingers a side instead of 17 | 140.6 uV | yes |
| NMOS cascodes at gm/ID 12 instead of 15, on a design with the pair at gm/ID 18 | 145.2 uV against 144.4 uV | no |
| Input pair at L = 0.5 um, on a design with a 2 uA phase 1 tail | 142.9 uV against 140.5 uV with L = 1 um, and the DC gain fell to 64 dB to 66 dB | no |

A pair at gm/ID 18, which settles faster, raised the noise from 140.5 uV to 144.4 uV, because its larger gates lower
the feedback factor. The row passes at every corner and in every sample, and the 135 uV target of the sizing stays
missed.
