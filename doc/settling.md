# Settling of the first integrator

The integrator settles a 1 V step to 1 mV in 35.5 ns to 40.8 ns over the corners and in at most 39.7 ns over 30
mismatch samples at tt, against 45 ns, and in 51.2 ns at ss and 85 C, where the row `settle_slow_hot` is still
missed. It draws 51.5 uA to 53.8 uA over the corners and at most 55.8 uA over the samples, against 60 uA. These
figures come from the sign-off of the clean-clone CI run of commit b422b77. The sections below keep the figures
of the clean-clone CI run of commit cdf4857 unless a run of their own is named.

## How the OTA gets its speed

A 1 V step first kicks the summing node by up to 0.66 V, so the output moves the wrong way by about 0.3 V and then
slews about 1.3 V before it settles linearly. Both parts need current in phase 2, while phase 1 only holds the
output. The tail therefore follows the phases.

| Tail part | Fingers | Gate | Current |
|---|---|---|---|
| `mtail`, always on | 4 of `n2` | `vbn` | 8 uA |
| `mbank`, through `mbanksw` while `phi2` is high | 22 of `n2` | `vbn` | 44 uA by the mirror ratio, about 70 uA with the kick |

The input pair has 12 fingers of `n1`, sized at gm/ID 16.2 for the phase 2 current by the mirror ratio. With about
80 uA in phase 2 it slews at about 85 V/us and settles with a closed-loop time constant of about 3.5 ns.

The 2 uA bias branches cannot hold the bias lines against the kicks of a 1 V step and of the bank. In probes of this
work on the schematic with lumped wiring and the branches connected to the lines, the bank kicked `vbn` by 77 mV to
100 mV, and the lines recovered with a time constant of about 100 ns. The tail current followed `vbn`, the tail node
followed the tail current, and the input device's gate capacitance carried that drift onto Ci, so the output crept
through the whole held phase 2 and settled in 80 ns to 137 ns. Each line is therefore fed from its branch through a
switch that opens when `phi1` falls, and floats on eight MiM units of decoupling through phase 2. The kicks stay,
but they no longer change during the phase. A constant shift of the levels moves the end value very little. In a
probe of the first layout at tt, 105 mV more on `vbpc` or 18 mV more on `vbn` moved the end of a step by 0.2 mV or
less. The decoupling units take the places of 24 of the dummy units in the ring of the
capacitor array.

| Bias line | Largest excursion in phase 2, corners | Same, 30 samples at tt |
|---|---|---|
| `vbn` | 61.7 mV to 75.8 mV | 68.9 mV to 69.1 mV |
| `vbnc` | 50.6 mV to 53.5 mV | 50.8 mV to 52.4 mV |
| `vbpc` | 26.7 mV to 39.2 mV | 31.5 mV to 32.8 mV |

The kick of `vbn` when the bank switches on is part of the design. It raises the phase 2 current from about 52 uA to
about 80 uA, and it varies with mismatch, which spreads the active current over the samples from 48.4 uA to 55.9 uA.

## What the tail step costs and how it is returned

When the bank switches on, the tail falls by about 0.13 V, and the input device's gate draws charge from the summing
node through its gate-source capacitance. Ci supplies that charge, so every phase 2 ends about 12 mV high at tt and
20 mV high at ff/85 C, and phase 1 takes it back. The `dac` bench measures it as a step error. `mcomp`, four fingers
of `n1` with its gate on the summing node and its channel on the bank node, which rises by the tail voltage at the
same edge, returns that charge at every corner. On the schematic with the wiring of the first layout, the step error
of the four codes went from 7.2 mV to 20.7 mV without it to 3.7 mV or less with three fingers (the `dac` deck at each
corner on a probe netlist of this work). On the extracted layout the wiring adds charge of the same sign, and four
fingers gave 6.5 mV at ff/85 C where three gave 11.8 mV (`signoff sim` of the `dac` bench on an intermediate layout
of this work).

The routing adds its own charge. Any riser beside the top plate of Cs (`ct`), the summing node or the output lands
its edge on Ci, and a select line there gives an error that depends on the code. The tiler keeps every other riser
3 um from these three nets and every clock, select, reset, power-down and input riser 6 um from them, and it leaves
an empty track on each side of them in every channel. Before these rules, one layout of this design gave step errors
of 27 mV to 57 mV at ff/85 C. The signed-off layout gives 4.2 mV to 5.9 mV, the worst code at each corner.

## Reset

While `rst` is high, Ci is shorted and the output is pulled to `vcm` through a second switch. At 8 uA in phase 1 the
OTA alone slewed the output back by only about 0.2 V in the 30 ns of reset, and the `dac` bench, which resets in
every cycle, gave step errors of up to 94 mV at ff/85 C.

## Wake-up

The held lines were slow to charge after power-down. Each charged only through its 2 uA branch, only while `phi1`
was high, and into its decoupling, and `vbnc` and `vbpc` waited for `vbn`. In a probe of the extracted layout at tt,
with `pd` falling at 0.1 us and the clocks running, `vbn` reached its level after about 1.1 us, `vbpc` after about
2.1 us, and `vbnc` was still about 75 mV low at 3.1 us. The start-up branches of the power-down work charge the
lines at 16 uA in the reset that follows a power-down, and `doc/power.md` gives their figures.

## Tail boost against the tail that follows the phases

`blocks/integrator/tail_study.tcl` runs the `settle` deck on the schematic with the wiring of the first layout lumped
on each node, at each process corner and temperature without the MiM and wiring corners. The boost variants keep the
holds and decoupling of the design, move the bank to a held bias line of its own so that it leaves the quiescent
tail's line alone, and switch it for the first 14 ns of phase 2. `tclsh blocks/integrator/tail_study.tcl` took 22 s
on 8 cores and printed:

| Tail | Corner | Up | Down | Active current |
|---|---|---|---|---|
| follows the phases, 8 uA and 22 bank fingers | tt | 39.4 ns | 36.5 ns | 50.5 uA |
| | ss/-20 C | 37.5 ns | 34.4 ns | 49.4 uA |
| | ff/85 C | 43.4 ns | 39.1 ns | 50.6 uA |
| boost, 36 uA and 40 uA for 14 ns | tt | 55.5 ns | 47.4 ns | 51.7 uA |
| | ss/-20 C | 52.1 ns | 41.3 ns | 50.9 uA |
| | ff/85 C | 61.9 ns | 56.1 ns | 52.0 uA |
| boost, 40 uA and 40 uA for 14 ns | tt | 49.6 ns | 44.6 ns | 55.8 uA |
| | ss/-20 C | 47.0 ns | 39.4 ns | 54.9 uA |
| | ff/85 C | 55.3 ns | 52.1 ns | 56.1 uA |

The tail that follows the phases is kept. At the same mean current it settles 10 ns to 20 ns sooner. When the boost
ends 14 ns into phase 2, the tail steps back up while the output is still settling, and the input device returns the
charge of the first step onto Ci at that moment. The fine settling then runs at the quiescent current. With the tail
that follows the phases, the step falls at the start of phase 2, where the output moves anyway, and the fine
settling runs at the full phase 2 current.

## The sizing's estimate

`pausize size integrator` prints, at every corner, the slewing time, the linear settling time, their sum and the
mean current, and checks that the slowest corner keeps 10 % margin against 45 ns. The estimate includes the kick of
`vbn`, from the gate charge that the bank releases between its off state and saturation, integrated from the table's
`cgg`.

| Corner | Slewing | Linear | Estimate | Bench | Mean current, estimate | Bench |
|---|---|---|---|---|---|---|
| tt | 11.7 ns | 20.3 ns | 32.0 ns | 35.7 ns | 47.4 uA | 53.3 uA |
| ss/-20 C | 13.5 ns | 18.4 ns | 31.9 ns | 39.5 ns | 46.4 uA | 51.5 uA |
| ff/85 C | 10.2 ns | 23.0 ns | 33.1 ns | 33.7 ns | 47.6 uA | 54.3 uA |

The estimate's slowest corner is ff/85 C, 33.1 ns against 40.5 ns. The bench's slowest corner is ss/-20 C, where the
estimate is 19 % short. The estimate leaves out the summing node's kick beyond the linear range, the mirror pole
and the wiring beyond 0.1 pF on the output and 0.15 pF on the summing node. `tests/size.test` holds the estimate
within a factor of 1.5 of the bench at tt and the mean current within 20 %, against the figures of
`tests/cases/settle/bench_tt.txt`.

## Settling at ss and 85 C

The row `settle_slow_hot` holds the settling time at ss and 85 C with the slow corner's parasitics, where the devices
are slowest. The landed design settles there in 51.2 ns against 45 ns, and the row stays on `signoff/pending`. The
layout of the start-up work gave 50.2 ns, and the mirror at gm/ID 7, which the noise work brought, added 1 ns there
while it took 0.7 ns to 9 ns off the steps at the other corners.

The up step is the slow one. At ss and 85 C on the layout of the start-up work, the summing node's kick took the
output 0.42 V the wrong way, to 0.86 V, and the output then slewed at about 58 mV/ns for 21 ns before it settled
linearly with a time constant of about 4.5 ns for another 26 ns. The down step's wrong-way move stopped at 2.49 V,
where the PMOS cascodes leave saturation, so it had 0.26 V less to travel and settled in 36 ns. Both parts of the
up step shorten only with more phase 2 current. The settling time moves by about 1 ns for each 1 uA of mean current,
and the active current of the 30 samples spreads by 1.5 uA (sigma) about the tt figure, so the row and the active
current of the samples cannot both be met by the bank alone.

Three attempts were recorded, each with `signoff sim` on the extracted layout of a candidate sizing of this work,
nominal devices unless samples are named.

| Attempt | At ss and 85 C | What failed |
|---|---|---|
| Phase 1 tail cut to 2 uA (one finger), bank of 26 fingers, pair at gm/ID 18 | 43.8 ns | The `dac` step error rose to 30.5 mV to 39.9 mV, because 2 uA cannot settle the kick of the reset switches in the 20 ns between the end of `rst` and `phi2`. The active current reached 58.8 uA in 30 samples. |
| The same with the input pair at L = 0.5 um | 43.2 ns | The DC gain fell to 64.3 dB to 66.5 dB. |
| Phase 1 tail kept at 8 uA, bank of 23 fingers, pair at gm/ID 18 | 44.0 ns | The active current was 56.5 uA at tt and 58.8 uA at ff/85 C, which leaves the samples near 60 uA, and the `dac` step error at ff/85 C was 14.9 mV. |

A fourth attempt shrank the spread of the active current instead. The spread comes from the single reference finger
`mref`, whose mismatch moves every tail and bank current. A reference of two fingers of L = 4 um, the aspect of one
finger at four times its area, cut the sigma over 30 samples from 1.5 uA to 0.87 uA, but its mirror ratio to the
L = 2 um bank moved with the corner: the current fell 7 % at ss and 85 C, and settling there took 46.6 ns. A reference
of two fingers over two fingers of L = 2 um in series raised every mirrored current by about 9 %, and with a bank of
21 fingers it settled in 46.2 ns at 57.8 uA at tt and 60.0 uA at ff/85 C.

The nearest feasible design found, the landed one with a bank of 23 fingers, settled in 49.3 ns at 55.0 uA at tt,
2 uA more than the landed design for 1.9 ns. It was not kept, because the row stays missed either way and the
current margin of the samples would shrink from 4.2 uA to about 2 uA.

The sizing's estimate at ss and 85 C is 39.9 ns, 22 % short of the bench. It leaves out the wrong-way move beyond
the capacitive division and the mirror pole, as at the other corners.

## Settling at 25 MHz

The stretch row asks for 20 ns. Three attempts were recorded.

| Attempt | Settling | Active current |
|---|---|---|
| The design as signed off | 33.7 ns to 39.5 ns | 51.5 uA to 54.3 uA |
| 32 bank fingers with held lines, on the schematic with lumped wiring (a probe of this work with the first select logic, which drew 10.8 uA) | 17.2 ns to 28.7 ns | 91 uA to 100 uA |
| Ideal bias lines (100 pF on each) and the bank of the first layout on for the whole of phase 2, on the first extracted layout | 35.5 ns to 39.3 ns | not measured |

The row is out of reach within 60 uA. About 1.6 V of travel at the phase 2 slew rate takes at least 15 ns even at
90 uA, and the last 50 mV to 1 mV take about four time constants of 3.3 ns or more, since a larger pair lowers the
feedback factor as it raises gm. That is about 30 ns, well over 20 ns.

## Wall time

The `settle` bench runs one ngspice process with two transients: the steps for 500 ns at a 0.2 ns step and the
current over 1.1 us at a 1 ns step. A run at a 0.1 ns step moved the settling times by 0.015 ns or less, and a run of
the current at 0.2 ns moved it by 0.03 %. In the CI run on 2 cores, two runs at a time, the 33 runs took 12.4 s to
17.4 s each, 14.3 s in the median, against the plan's 15 s. Model loading takes about 3.3 s of that.
