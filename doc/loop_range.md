# First integrator range in the incremental loop

The first integrator runs in a second-order incremental loop in the CIFF form with a 3-level quantizer and DAC. Its sampling capacitor is split into two 0.5 pF halves, Csa and Csb, with a common top plate (`ct`) and their own bottom plates (`cba` and `cbb`). Ci runs from the summing node (`vsum`) to `vout`. Both halves sample `vin` in phase 1. In phase 2 each half goes to `vrefp` while its select (`daca` or `dacb`) is high and to `vrefn` while it is low. Reset shorts Ci, so `vout` restarts at `vcm` = 1.3 V. The `openloop` bench checks the 70 dB gain at 1.3 V, 1.8 V and 2.3 V, so the output must stay between 1.3 V and 2.3 V, and you should keep 50 mV of margin inside that window (1.35 V to 2.25 V).

## Loop

| Item | Value |
|---|---|
| Form | second order, CIFF, decimated by two cascaded accumulators |
| First integrator gain a1 | Cs/Ci = 1, with Csa/Ci = Csb/Ci = 0.5 |
| Second integrator gain a2 and feed-forward c1 | 0.25 each |
| Reference span vrefp - vrefn | 0.85 V |
| Input span | 0.68 V, centred between the references |
| Reset level | `vcm` = 1.3 V |
| Loop centre | 1.8 V, the `vout` level that the second integrator and the quantizer sum treat as zero |
| Dead band | 0.7, thresholds at +/- 0.7 a1 a2 (vrefp - vrefn)/2 = +/- 74 mV at the quantizer sum |
| Comparator offset budget | +/- 16 mV on each threshold, which keeps each dead band between 0.55 and 0.85 |
| Cycles per conversion M | 350 (35 us at 10 MHz) |

The quantizer sum is x2 + c1 (`vout` - 1.8 V), where x2 is the second integrator's state. The DAC levels are made by the halves of Cs alone.

| Level | Csa to | Csb to | Decimator counts |
|---|---|---|---|
| upper | `vrefp` | `vrefp` | +1 |
| middle | `vrefp` | `vrefn` | 0 |
| middle, swapped | `vrefn` | `vrefp` | 0 |
| lower | `vrefn` | `vrefn` | -1 |

The modulator swaps the halves each time it uses the middle level. A mismatch of the halves then moves the middle level up and down in turn, and its error averages out instead of bending the transfer curve. The decimator counts the ideal levels -1, 0 and +1 whatever the halves are.

The loop walks `vout` up from the reset level to the centre in its first cycles. The decimator removes the resulting offset with the digital constant 2 (1.8 V - 1.3 V)/(a1 (M + 1)). An error in the centre level then shows as an input offset of 2/(a1 (M + 1)) times that error, about 6 uV for 1 mV.

## Window and resolution

Every figure in this section comes from `tclsh blocks/integrator/loop_study.tcl -tables chosen`, with 2,001 evenly spaced and 500 random inputs (seed 1) over the input span. "LSB" is the 14-bit LSB of the input span (41.5 uV). "Levels over span" is the input span divided by the spread of the conversion error, and "after fit" means after a gain and offset fit, as a flat-field and dark correction would make. An ideal 14-bit converter gives 16,384 levels and a worst error of 0.5 LSB.

| Dead band, upper | Dead band, lower | Lowest `vout` (V) | Highest `vout` (V) | 1.35 to 2.25 V | Levels over span | Worst error (LSB) | Levels after fit | Worst error after fit (LSB) |
|---|---|---|---|---|---|---|---|---|
| 0.50 | 0.50 | 1.3758 | 2.2241 | inside | 22,760 | 0.394 | 39,457 | 0.243 |
| 0.55 | 0.55 | 1.3755 | 2.2243 | inside | 23,988 | 0.355 | 42,502 | 0.205 |
| 0.70 | 0.70 | 1.3782 | 2.2248 | inside | 21,553 | 0.393 | 41,663 | 0.209 |
| 0.85 | 0.85 | 1.3731 | 2.2357 | inside | 18,875 | 0.464 | 38,934 | 0.237 |
| 0.55 | 0.85 | 1.3755 | 2.2238 | inside | 19,989 | 0.464 | 36,540 | 0.246 |
| 0.85 | 0.55 | 1.3731 | 2.2357 | inside | 22,401 | 0.404 | 43,888 | 0.194 |

The upper and lower thresholds have their own comparators, so their offsets need not match. The last two rows put one threshold at each edge of the budget. Both stay inside the margin window. The case with the upper dead band at 0.55 and the lower at 0.85 resolves the fewest levels of all six rows (36,540 after the fit), fewer than any case with equal dead bands. The second integrator stays within -0.33 V to 0.33 V of its reference in every row.

The loop leaves 1.3 V to 2.3 V only well outside the budget. `tclsh blocks/integrator/loop_study.tcl -tables edges` moves both thresholds together and halves a bracket of dead bands down to 1e-5.

| Edge | Last dead band inside | First dead band outside | Past the window just outside the edge (mV) |
|---|---|---|---|
| lower | 0.410825 | 0.410817 | 0.28 |
| upper | 1.000658 | 1.000663 | 0.28 |

## Mismatch of the halves

A mismatch of the halves moves the middle level away from the middle of the references. The swap keeps that error from bending the transfer curve. These rows come from `tclsh blocks/integrator/loop_study.tcl -tables chosen` at the nominal dead band, with the halves 0.1 % and 0.5 % apart and with Cs 2 % away from Ci.

| Csa/Ci | Csb/Ci | Swap | Levels over span | Worst error (LSB) | Levels after fit | Worst error after fit (LSB) |
|---|---|---|---|---|---|---|
| 0.50025 | 0.49975 | on | 22,402 | 0.389 | 42,768 | 0.204 |
| 0.50025 | 0.49975 | off | 4,517 | 4.254 | 4,811 | 1.895 |
| 0.50125 | 0.49875 | on | 21,799 | 0.447 | 42,176 | 0.201 |
| 0.50125 | 0.49875 | off | 953 | 21.805 | 965 | 8.901 |
| 0.51000 | 0.51000 | on | 21,178 | 1.715 | 40,034 | 0.224 |
| 0.49000 | 0.49000 | on | 22,083 | 1.778 | 42,798 | 0.195 |

Without the swap, 0.5 % between the halves leaves 8.9 LSB after the fit, so the modulator must swap the halves at every middle decision. The last two rows make Cs 2 % larger and smaller than Ci. The swing grows or shrinks with Cs/Ci (1.3680 V to 2.2327 V and 1.3833 V to 2.2136 V), and the gain error of about 1.7 LSB is removed by the fit.

## Loop bench

The `loop` bench runs the model on the halves of Cs and Ci read from a netlist. You run it from the top of the tree, with `SIGNOFF_NETLIST` naming the netlist:

```
SIGNOFF_NETLIST=tests/cases/loop/nominal.spice tclsh blocks/integrator/loop.tcl
```

The bench reads each capacitor as its MiM at the kit's nominal density, with each drawn side grown by 0.15 um as the model grows it, plus the wiring capacitance that acts in parallel with it in phase 2. Csa is the MiM from `ct` to `cba` with the wiring from `ct` and from `vsum` to `cba`, Csb the same for `cbb`, and Ci the MiM from `vsum` to `vout` with the wiring from `vsum` and from `ct` to `vout`. A schematic netlist has no wiring, so there the ratios are those of the drawn units. The thresholds and the decimator constant keep the nominal a1 = 1, as the comparators and the digital constants do not follow the drawn capacitors. The bench runs the loop at five dead bands with 2,001 even and 500 random inputs (seed 1) and prints one progress line for each: 0.55, 0.7 and 0.85 for both thresholds, and the two cases with one threshold at each edge of the offset budget. It then records two figures.

| Figure | Meaning | Nominal netlist | Extracted layout |
|---|---|---|---|
| `window_excess_mv` | how far `vout` leaves 1.3 V to 2.3 V, largest over the five dead bands, 0 when inside | 0 | 0 |
| `levels` | levels over the input span after a gain and offset fit, fewest over the five dead bands | 36,540 (upper 0.55, lower 0.85) | 35,446 (0.55) |

The nominal column comes from the command above, whose netlist has halves of five units and Ci of ten. The extracted column comes from `signoff sim signoff/integrator.toml loop --corner tt --samples 0` on the layout of this release, which reads Csa = 537.1 fF, Csb = 542.4 fF and Ci = 1068.9 fF. The wiring there adds 33 fF from each bottom plate to `ct`, but 4.8 fF from `cba` and 10.2 fF from `cbb` to `vsum`, so the halves are 1 % apart, and the swap keeps that error small. The first integrator then stays within 1.369 V to 2.234 V. One run takes about 11 s on one core. A missing or unreadable netlist, a capacitor line whose size or value cannot be read, a netlist without Csa, Csb or Ci, or any error in the model stops the bench with a message and a non-zero exit, before any figure is printed.

An output that reaches a window edge exactly counts as inside. The model works in doubles, so steps that sum to the edge in exact arithmetic can land a few fV past it, and an excess of 1 nV or less is therefore taken as inside.

## Loop model

`blocks/integrator/loopmodel.tcl` (namespace `::pausize::loopmodel`) models the loop with ideal, unbounded integrators and no noise. Each cycle runs in this order:

1. The quantizer picks the DAC level from the states that the previous cycle left.
2. The first integrator moves by a1a (vin - va) + a1b (vin - vb), where va and vb are the references on Csa and Csb.
3. The second integrator takes in the new first integrator output, as it samples `vout` in phase 2.

The quantizer selects `vrefp` only when its input is above the upper threshold and `vrefn` only when it is below the lower one. In the chosen loop the quantizer sum starts at c1 (1.3 V - 1.8 V) = -0.125 V, below the lower threshold, so the first cycle after reset selects `vrefn` and moves `vout` upward. The first middle decision puts Csa on `vrefp`.

| Topology | Quantizer input | Second integrator update | Decimator |
|---|---|---|---|
| `ciff` | x2 + c1 (x1 - xo) + c0 (vin - vmid) | a2 (x1 - xo) | (acc2 + M xo/a1) / (M(M+1)/2) |
| `cifb` (Boser-Wooley style) | x2 | a2 (x1 - xo - b2 d) | (acc2 + (b2/a1) acc1 + M xo/a1) / (M(M+1)/2) |
| `first` | x1 - xo + c0 (vin - vmid) | none | (acc1 + xo/a1) / (M - 1 + c0/a1) |

In this table x1 is `vout` minus the reset level, xo is the centre minus the reset level, d is the DAC level (+1, 0 or -1) times (vrefp - vrefn)/2, and vmid is the middle of the references. The accumulators are the usual cascade (acc1 sums the levels, acc2 sums acc1). The default loop coefficients give the noise transfer (1 - 1/z)^2, and then a smaller a1 or a2 shrinks the swing and leaves the result unchanged. The second-order result errs by exactly -x2(M)/(a1 a2 M(M+1)/2), the residue that the second integrator holds after the last cycle.

| Parameter | Default | Meaning |
|---|---|---|
| `-topology` | `ciff` | `ciff`, `cifb` or `first` |
| `-quantizer` | 2 | DAC levels, 2 or 3 |
| `-deadband` | 0.5 | 3-level threshold, in units of a1 a2 (vrefp - vrefn)/2 |
| `-deadband_upper`, `-deadband_lower` | `-deadband` | the dead band of each threshold on its own |
| `-M` | 200 | cycles per conversion |
| `-vref` | 1.0 | vrefp - vrefn (V) |
| `-span` | 0.8 | input span around vmid (V) |
| `-a1`, `-a2` | 1.0 | nominal integrator gains, which also set the thresholds and the decimator constants |
| `-a1a`, `-a1b` | a1/2 each | Csa/Ci and Csb/Ci, the gains of the halves |
| `-swap` | 1 for 3 levels, 0 for 2 | swap the halves after every middle decision |
| `-b2`, `-c1`, `-c0` | a1, a2, 0 | loop coefficients |
| `-reset` | 1.3 | first integrator reset level (V) |
| `-center` | reset level | the `vout` level that the second integrator and the quantizer treat as zero (V) |

The output range is taken over the end of phase 2 in every cycle and every input. It leaves out the reset level itself.

## Second simulation

`tests/loop_second.tcl` simulates the same ideal loop in the charge domain. Each cycle it moves the charges of Csa, Csb, Ci and the two capacitors of the second integrator, and it decimates by weighting the decision of cycle n by M - n instead of by two accumulators. `tclsh tests/loop.test` compares it with the model over the 2,001 even inputs at the nominal loop. Both give 41,411 levels after the fit, and both give 1.3782 V for the lowest `vout`. The highest `vout` is 2.2248 V in the model and 2.2217 V in the second simulation. On the even input grid the quantizer sum lands exactly on a threshold (+/- 74.375 mV) in some cycle of 23 of the 2,001 inputs, and rounding then picks the level differently in the two programs. The decimated results of every input still agree, but the range of 8 inputs differs. The test therefore allows 2 % on the levels and 5 mV on each end of the range.

## Running the study

Run the whole study from the top of the tree:

```
tclsh blocks/integrator/loop_study.tcl
```

It prints Markdown tables as it goes and takes about 2 minutes. `-points`, `-random` and `-seed` change the sweep. `-tables` picks any of `reviewer`, `resolution`, `window`, `cost`, `chosen` and `edges` (for example `-tables "chosen edges"`). When you give loop parameters, you get one window row and one cost row for that loop instead, for example `tclsh blocks/integrator/loop_study.tcl -quantizer 3 -vref 0.85 -span 0.68 -center 1.8 -M 350 -deadband_upper 0.55 -deadband_lower 0.85`. Run `tclsh tests/loopmodel.test` and `tclsh tests/loop.test` for the tests.

These are worst cases over the sampled inputs. A denser sweep finds larger errors at a few inputs. `tclsh blocks/integrator/loop_study.tcl -points 20001 -random 2000 -a1 1.0 -vref 0.85 -span 0.68 -center 1.8 -quantizer 3 -M 350 -deadband 0.7` gives 1.375 V to 2.225 V, 19,477 levels over the span and a worst error of 0.43 LSB before the fit.

## How the loop was chosen

The first plan had a 2-level loop with a1 = 1 and a 1 V reference span. Both DAC choices then differ by 1 V at `vout`, the width of the window. `tclsh blocks/integrator/loop_study.tcl -tables reviewer` shows the free second-order CIFF loop reaching 0.376 V, 924 mV below the window, and resolving only 2,716 levels over its input span in 200 cycles. `tclsh blocks/integrator/loop_study.tcl -tables resolution` shows that a 2-level loop needs about 500 cycles for 14 bits, while a 3-level loop needs about 300.

`tclsh blocks/integrator/loop_study.tcl -tables "window cost"` compares ways of keeping `vout` in the window. A 2-level loop with a 0.45 V reference span (row B) fits the window, but it needs M = 500, and its smaller LSB turns the same sample noise into about twice as many LSB. The 3-level loop with a 0.85 V span and a centre of 1.8 V (row G) keeps Cs = Ci = 1 pF and the reset at `vcm`, fits the margin window and reaches 14 bits at M = 350 (the first table of "Window and resolution"), so it was chosen.

A separate middle reference was rejected. Its error times the input-dependent count of middle decisions bends the transfer curve. Halves 0.1 % apart without the swap put the middle level 212 uV off in the same way, and they leave 1.9 LSB after the fit (the mismatch table above). The middle level is therefore made by the split Cs, and the swap handles the mismatch of the halves. The dead band was raised from 0.5 to 0.7, so that each comparator has 16 mV of offset budget inside the window.

## Limits of the model

The model takes in the halves of Cs, Ci and the dead band of each threshold. It leaves out finite OTA gain, incomplete settling, charge injection, the mismatch of the second integrator's capacitors and noise. Before the second integrator is sized, the model must take in the first integrator's extracted DC gain in phase 2, as it runs, and its settling error at the end of each phase, and the loop must be checked again over the full input range.
