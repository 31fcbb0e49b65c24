# Power-down and wake-up of the first integrator

In power-down, with the clocks stopped, the integrator draws 2.6 nA to 4.4 nA over the corners and at most 2.8 nA
over 30 mismatch samples at tt, against 100 nA. After `pd` falls, the output settles 0.80 us later at every corner
and in every sample, against 2 us. Every figure in this document comes from the extracted layout in the sign-off of
the clean-clone CI run of commit e15eee3 unless a run of its own is named.

## Power-down

While `pd` is high, every bias line and branch node is clamped to its rail (`vbn`, `vbr`, `vbnc` and `vbncr` to
`vss`, `vbpc`, `vbpr` and the mirror node `x` to `vdd`), and the `ibias` branch is open. `pd` does not gate the
switch drives. Stop the clocks in power-down, because while they run the switches keep moving charge between `vin`
and the references. Either phase will do, because the clamps hold whatever level the clocks stop at. The chip's bias
generator keeps running, and the source that feeds `ibias` stops when its drain rises to `vdd`. What remains is
leakage, which still decays through the window of the off current, 1 us after `pd` rises.

## Start-up of the held lines

The held lines charge only through their 2 uA branches while `phi1` is high, which took over 3 us. Each line
therefore has a start-up branch that charges it at 16 uA. A start-up branch mirrors the line's own reference branch
at eight times the current into eight times that branch's diode fingers, so the line comes up at the level of its
reference.

| Line | Reference branch | Start-up source | Start-up diode |
|---|---|---|---|
| `vbpc` | `mpb`, one `p8` diode fed by `mnb` | `msupc`, 8 fingers of `n2` on `vbr` | `msupcd`, 8 fingers of `p8` |
| `vbn` | `mref`, one `n2` diode fed by `ibias` | `msun`, 8 fingers of `p8` on the `vbpc` diode node | `msund`, 8 fingers of `n2` |
| `vbnc` | `mnc1` over `mnc2`, fed by `mpc` | `msunc`, 8 fingers of `p8` on the `vbpc` diode node | `msunc1` over `msunc2`, 8 fingers of `n2` each |

Each start-up diode sits on a node of its own, and a transmission gate joins that node to the line. Each source's
switch sits in its drain, where it adds no mirror error. The sources of `vbn` and `vbnc` take their gate from the
`vbpc` diode node, which carries 16 uA at the level of `vbpr`, so that `vbpr` keeps only its own two gates and
settles in about 60 ns by the sizing's estimate.

A latch of three NOR gates runs the branches. Its output `wake` is set while `pd` is high and cleared when `rst`
falls with `pd` low. While `wake` is high, a second switch in series with each hold switch keeps the line off its
reference node, and the transmission gates join the line to its start-up diode. The reference branches then carry
only their own gates. In power-down the gates stay closed too, so every start-up node sits on a clamped line while
the clamped mirror gates hold the branches off.

The branches run in the reset that follows a power-down and in no conversion's own reset. When they are cut, the
start-up mirror on `vbr` leaves saturation and draws charge from it, and the reference nodes take some tens of
nanoseconds to recover. Run in every reset, as the plan first had them, they left `vbn` 25 mV low in the first
phase 2 of a conversion (design review, finding W2).

## Operating sequence

| Step | What you drive |
|---|---|
| Supply up | Assert `pd` once. The latch may come up in either state, and `pd` sets it. |
| Power-down | Raise `pd` and stop the clocks, in either phase. |
| Wake-up | Raise `rst`, then release `pd` with the clocks running, and hold `rst` high for 0.6 us after `pd` falls. |
| Each conversion | Reset Ci with a 30 ns pulse of `rst` that ends at least 20 ns before `phi2` rises. The start-up branches stay off. |

The lines sit within a few millivolts of their references when `rst` falls, and the 2 uA branches trim the rest over
the next cycles. With `rst` held high after a wake-up the lines stay on their start-up branches, and the block draws
about 90 uA (see below).

## The power bench

`blocks/integrator/power.tcl` runs `blocks/integrator/power.sp` in two transients in one ngspice run. The off run
starts active with the clocks stopped in phase 1, raises `pd` at 0.5 us and `rst` at 1 us, and gives `i_off_na`, the
mean `vdd` current from 1.5 us to 2.5 us. `rst` rises before the window because the output, which floats above `vdd`
after `pd` rises, swings to `vcm` at that edge and draws about 80 fC from `vdd`. Nothing switches in this run, so it
runs at a 10 ns step.

The wake-up run starts from the operating point of the off state, with `pd` and `rst` high. In a probe of this work
at tt, the nodes of that operating point matched the end of the off run within 0.1 mV. `pd` falls at t0 = 0.1 us,
the clocks start, and `rst` is held until t0 + 0.6 us and then pulses for 30 ns in every cycle, each followed by a
1 V step. `t_wake_us` runs from t0 to the end of the first phase 2 after which every end-of-phase output lies within
1 mV of the final value, the mean end-of-phase output from t0 + 2.5 us to t0 + 3 us. Those final outputs must agree
within 0.5 mV and lie at least 0.5 V above `vcm`, or the run fails. The clocked part runs at a 1 ns step. The bench
also prints, for each held line, the time at which it comes within 1 mV of its final level, sampled at the end of
each phase 1.

Every node of the deck has a shunt of 1e12 Ohm (`.option rshunt`), so that a netlist with a floating gate, such as
the opened power-down input of the planned fault, still has an operating point. Run with `--at rst_held=1`, the
bench holds `rst` high through the wake-up run and prints the lines and the current without a wake-up time. Run with
`--at stop_phase=2`, it stops the clocks in phase 2, with `phi1` low.

## Figures

| Row | Limit | tt | ss/-20 C | ff/85 C | 30 samples at tt |
|---|---|---|---|---|---|
| Off current `i_off_na` | <= 100 nA | 2.76 nA | 2.55 nA | 4.40 nA | 2.74 nA to 2.79 nA |
| Wake-up `t_wake_us` | <= 2 us | 0.797 us | 0.797 us | 0.797 us | 0.797 us in every sample |

| Line | Within 1 mV of its final level after `pd` falls, corners | Same, 30 samples at tt |
|---|---|---|
| `vbn` | 0.95 us to 1.05 us | 0.95 us to 1.05 us |
| `vbnc` | 1.75 us to 1.85 us | 1.35 us to 1.95 us |
| `vbpc` | 1.85 us to 2.35 us | 1.35 us to 2.05 us |

The output settles before the cascode lines reach their final levels, because their last few millivolts move the
end of a step by microvolts. The final levels lie off the start-up levels by the kicks that the bench's upward steps
give the lines in every cycle.

The start-up branches left the other rows of the integrator within their limits. Over the corners the `settle` bench
gives 34.8 ns to 40.0 ns (33.7 ns to 39.5 ns on the settling layout) and at most 39.6 ns in the 30 samples, the
active current 51.3 uA to 53.6 uA and at most 55.9 uA in the samples, and the worst DAC step error 2.6 mV to
7.3 mV (4.2 mV to 5.9 mV on the settling layout). At ss and 85 C the `settle` bench gives 50.2 ns against 45 ns
(49.0 ns on the settling layout), a row that stays pending for the next sizing. The layout is 66.8 um wide, against
68.75 um on the settling layout, and has grown in height by the rows of the start-up branches.

## Runs with rst held high and with phi1 low in power-down

Both runs were made with `signoff sim signoff/integrator.toml power --corner tt,ss_cold,ff_hot --samples 0` and
`--at rst_held=1` or `--at stop_phase=2`, on the layout of commit e15eee3.

With `rst` held high, each line charges on its start-up branch alone and stays there. The design record's start-up
level is the level of the sizing's start-up branch at the line's own current, and its reference level is the level
of the reference branch.

| Corner | `vbn` held, record, reference | `vbnc` held, record, reference | `vbpc` held, record, reference | Lines within 1 mV | Supply current |
|---|---|---|---|---|---|
| tt | 0.9001, 0.8997, 0.8987 V | 2.0999, 2.0976, 2.0976 V | 1.5768, 1.5805, 1.5805 V | 0.55 us to 0.65 us | 90.0 uA |
| ss/-20 C | 0.9742, 0.9738, 0.9731 V | 2.2647, 2.2631, 2.2631 V | 1.5180, 1.5212, 1.5212 V | 0.55 us to 0.65 us | 89.2 uA |
| ff/85 C | 0.8139, 0.8136, 0.8123 V | 1.9078, 1.9051, 1.9051 V | 1.6473, 1.6518, 1.6518 V | 0.55 us | 90.8 uA |

The held levels lie within 4.5 mV of the record at every corner. A stuck `rst` therefore moves no line beyond that,
and raises the supply current to about 90 uA, of which the three start-up branches draw 48 uA.

With the clocks stopped in phase 2, the hold switches are open in power-down and only the clamps hold the lines. The
off current is 2.37 nA at tt, 2.26 nA at ss/-20 C and 4.65 nA at ff/85 C, and the wake-up time is 0.797 us at every
corner, as with the clocks stopped in phase 1.

## Checks of the bench

The clocked part was run once at a 0.2 ns step on the extracted netlist of this layout at tt, with a copy of the deck
whose second transient had its step changed. Against the 1 ns step, the wake-up time was the same 0.797 us, the
final output agreed within 2 uV, every end-of-phase output within 32 uV, the off current to the digit, and `vbnc`
came within 1 mV one cycle sooner. The 0.2 ns run took 114 s and the 1 ns run 65 s, both beside other runs on
8 cores.

`tests/power_sim.test` runs the bench on the schematic at tt beside an operating point of the off state and the
sizing's estimate of the lines' charging, and holds each figure within a factor it names.

| Figure | Bench | Second figure | Held within |
|---|---|---|---|
| Off current | 1.33 nA | 1.05 nA from the operating point of the off state | a factor 1.6 |
| `vbn` with `rst` held | 0.45 us | 0.60 us estimated | a factor 1.6 |
| `vbnc` with `rst` held | 0.45 us | 0.63 us estimated | a factor 1.6 |
| `vbpc` with `rst` held | 0.45 us | 0.49 us estimated | a factor 1.6 |
| Wake-up | 0.797 us | 0.699 us, the later of the 0.63 us of `rst` and the slowest line's estimate, with the 67 ns to the end of the next phase 2 | a factor 1.5 |

The off current lies above the operating point because the leakage is still decaying in the window. The estimate of
each line adds the charging of `vbr` at 2 uA, of `vbpc` and its diode node at 16 uA, and then the line's own slew at
16 uA and four to six of its diode's time constants, in series, so it errs long. The bench samples each line once a
cycle, so its times come in steps of 0.1 us.

## Wall time

In the CI run, on 2 cores, a `power` run took 42.0 s to 68.3 s, 55.7 s in the median, against the plan's budget of
25 s on one core, and a `settle` run 29.4 s to 48.5 s. The whole CI run took 2,055 s: 76 s to build, 150 s of project
tests and 1,829 s of sign-off. The wake-up run does about 23,000 Newton iterations over 6,600 time points, and the
evaluation of the 346 transistors of the extracted netlist takes about 70 % of each. The off run at a 10 ns step
saves about a sixth of the iterations of the single 5.5 us run at a 1 ns step that the plan describes. A larger step
in the clocked part would cut the rest. At a 2 ns step a run on an intermediate layout of this work gave the same
wake-up time and a final output within 30 uV, but the plan holds the clocked part to 1 ns, so the budget is missed.
