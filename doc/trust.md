# Trusting the numbers

The sizing predicts every biased device of the integrator from the gm/ID tables, and the `trust` bench holds those
predictions against the extracted layout at every corner. On the landed layout the worst device is within
2.1 % of its predicted gm and 2.2 % of its predicted ID, against 10 % each, and the GBW predicted with the wiring
read back lies 7.8 % to 9.5 % above the AC bench, against 20 %. Five planted faults show that the rows catch what
they are meant to catch. Every figure in this document comes from the sign-off of the clean-clone CI run of commit
2fd4e52 unless a run of its own is named.

## What the design record predicts

`pausize size integrator` solves the bias network and the OTA at every corner from the tables and reads each device
at its own terminal voltages, so a mirror that runs at another drain voltage than its reference is predicted as it
runs, not at its nominal ratio. The record holds two sets of predictions per corner.

| State | Clocks | What runs |
|---|---|---|
| phase 1 | `phi1` high | holds closed, bank off, 8 uA in the tail |
| phase 2 | `phi2` high | bank on at its mirror current, without the kick that a switching edge gives `vbn` |

In phase 2 the bank's drain sits below the tail by its switch's drop at the bank current (about 4 mV at tt), and
the sizing solves that node too. `mbank` is predicted only in phase 2. Switches, clamps, logic, the compensation
device and the start-up branches carry no bias current in operation and are listed as left out.

ID is the drain terminal current, as the tables hold it: the channel current with its impact-ionisation part
(`@m[id]` plus `@m[isub]` of each finger, which ngspice gives as magnitudes in either orientation).

## How the bench measures it

The `trust` bench (`blocks/integrator/trust.tcl` with the testbench `blocks/integrator/trust.sp`) is a command
testbench with one ngspice run per corner.

1. It adds the wiring of the OTA's load, read back from the extracted netlist, to the design record as the sizing
   step wrote it (`pausize size integrator -record build/integrator/record.dict -wiring NETLIST`). The wiring of
   `vout`, the summing node with the top plate `ct` that joins it in phase 2, and the wiring from `vout` to either
   of them, which acts across Ci, are read apart.
2. It assigns every extracted finger to a device of the record by its unit (model, W and L), its gate net and its
   channel nets in either order. A finger with every terminal on one rail is a dummy. A finger that belongs to no
   device, two devices on the same nets, or a device whose finger count differs from the record's fails the run.
3. It runs an operating point with `phi1` high and one with `phi2` high. The output is held at 1.8 V by a DC-only
   loop, the start-up latch is started cleared, and each held bias line is tied to its branch through 10 MOhm, as
   in the `openloop` bench. The run fails when the output misses 1.8 V by more than 50 mV or when `wake` is set.
4. It sums ID and gm over each device's fingers and compares them twice: with the record's prediction, which
   judges the tables and the sizing's solution of the node voltages together, and with the table read at the
   voltages that the operating point gives the device's nets, which judges the tables alone. A device's error is
   the larger of the two, in percent of the prediction. A device predicted and measured under 1 nA is left out and
   listed; one predicted under 1 nA that carries current is compared against 1 nA, so it shows as a large error.
5. It reads the open-loop gain of the phase 2 state at 2 MHz, `v(vout)` over the difference of the pair's inputs
   with the feedback network as the load, and takes the GBW as that gain times 2 MHz. It also sweeps from 100 kHz
   to 1 GHz for the unity-gain frequency and the phase margin.

| Figure | Meaning |
|---|---|
| `gm_err_pct` | worst gm error of a compared device, both states, against the record or the table |
| `id_err_pct` | the same for ID |
| `gbw_err_pct` | predicted GBW with the wiring read back against the bench's, in percent of the bench's |
| `gbw_mhz` | open-loop gain at 2 MHz times 2 MHz |
| `gbw_predicted_mhz` | gm1/(2 pi CL) with the wiring read back |
| `gbw_prelayout_mhz` | the same with the first sizing's allowances of 0.1 pF on `vout` and 0.15 pF on the summing node |
| `ugf_mhz`, `pm_deg` | unity-gain frequency and phase margin of the same state |

The run prints every compared device with both errors, the devices left out in each state, and the node voltages
beside the record's.

## Figures

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| `gm_err_pct` | 10 % | 2.07 % (`m1`, phase 1, table) | 1.44 % (`m4`, phase 1, record) | 1.46 % (`m3`, phase 1, table) |
| `id_err_pct` | 10 % | 2.19 % (`m1`, phase 1, table) | 1.56 % (`m2`, phase 1, table) | 1.75 % (`m2`, phase 2, table) |
| worst gm against the record | | 1.34 % (`m4`, phase 1) | 1.44 % (`m4`, phase 1) | 1.36 % (`m6`, phase 1) |
| worst ID against the record | | 1.20 % (`m2`, phase 1) | 1.15 % (`m2`, phase 1) | 1.33 % (`mpc`, phase 2) |
| `gbw_err_pct` | 20 % | 7.76 % | 9.51 % | 7.99 % |
| `gbw_mhz` | | 62.48 | 66.34 | 57.05 |
| `gbw_predicted_mhz` | | 67.33 | 72.65 | 61.61 |
| `gbw_prelayout_mhz` | | 73.37 | 78.77 | 67.50 |
| `ugf_mhz` | | 53.66 | 57.37 | 48.96 |
| `pm_deg` | | 59.1 | 59.9 | 58.6 |

The bank carries 43.58 uA at tt, 43.13 uA at ss/-20 C and 43.09 uA at ff/85 C in phase 2, within 1.2 % of the
record at each corner, although its drain sits at about 0.33 V. The bench compares 96 fingers of 16 devices and
sets 4 dummies apart.

The record errs by about 1 % in ID at every corner, because the testbench's PMOS source delivers 2.024 uA at tt for
the 2 uA that the sizing assumes, and every bias current is mirrored from it. The table alone is within about 2 %.

The GBW is read in the single-pole region because the mirror node's pole holds the unity-gain frequency to about
0.86 of the GBW, with about 59 degrees of phase margin. The prediction with the wiring read back stays 8 % to 10 %
above the bench, because it leaves out the drain junctions and overlaps on `vout`: 18 fingers of `m4`, `m6` and the
two reset switches. An AC check of one finger of each kind at its operating point at tt gave 3.9 fF, 3.6 fF and
3.8 fF, about 68 fF in all, and with it the prediction at tt falls from 67.3 MHz to 63.0 MHz, within 1 % of the
bench.
Without the wiring read back, the first sizing's allowances put the prediction 17 % to 19 % above the bench.

`tests/trust.test` checks the 2 MHz read against a hand single-pole calculation: gm = 418 uS into 1 pF gives
66.527 MHz by hand and by the read, and a second pole at 80 MHz moves the unity-gain frequency to 54.9 MHz while the
read stays at 66.51 MHz. `tests/size.test` checks the GBW with the wiring against gm1/(2 pi CL) worked from the
record's own figures, and the bank switch's drop against I R of the switch from the table (4.12 mV against
3.84 mV at tt).

## Planted faults

Each fault is a patch under `tests/faults/` that the sign-off applies to a copy of the project before it builds and
runs the named check. Each patch's first lines say that it is a deliberate test bug.

| Fault | Patch of | Build | Must fail | Expected | The run gave |
|---|---|---|---|---|---|
| `table_wl_swap` | the table builder | the tables of tt, ss/-20 C and ff/85 C | `spec:gm_match` | ID and gm scaled by about (L/W)^2 of the unit sizes, from 1/100 (n05) to 16 times (p8): thousands of percent at the measured voltages | 5,771 % to 7,183 % |
| `table_wrong_corner` | the table lookup | `make all` | `spec:gm_match` | the tt prediction of `m3` against the corner's own, both read from the tables: about 17 % at ss/-20 C and 16 % at ff/85 C | 18.9 % at ss/-20 C, 2.1 % at tt |
| `tail_quarter` | the sizing | `make all` | `spec:settle_at_corners` | the sizing's settling model at 17 uA in phase 2: about 130 ns with the wiring allowances, about 160 ns with the extracted wiring and the mirror pole | 192.7 ns to 195.4 ns |
| `pd_open_lvs` | the tiler | `make all` | `lvs` | port `pd` without the inverter's two gates | LVS fails: port `pd` lacks one nfet and one pfet gate, and two gate nets are unmatched |
| `pd_open_off` | the tiler | `make all` | `spec:i_off_at_corners` | about 2.3 uA: 2.05 uA of reference current into `vbr` and 0.3 uA from the start-up diode of `vbpc` | 2,293.5 nA to 2,326.8 nA |

The tail fault settles later than the estimate, as the sizing's estimates err short where the bench binds
(design review, finding N7), and both miss the row by a factor of three or more.

The sign-off reports only the worst corner of a caught fault. A `signoff sim` of the trust bench on a clone of
commit 2fd4e52 with the wrong-corner patch and `make all` gave 14.5 % at ff/85 C and a GBW prediction 25.7 % off
there, which fails `gbw_match` as well.

The table faults point at `gm_match`. With W and L swapped, the sizing cannot run at all (no transmission gate of up
to 16 fingers is fast enough, and the OTA's solution puts the PMOS cascode's source above `vdd`), so the fault
rebuilds only the tables, and the bench's reading of the table at the measured voltages catches it. The table
step's own check does not see the swap, because a table's header records the unit's W and L from
`lib/devices.tcl` and not from the deck that was simulated. The patch leaves the pixel's native follower `nv06` at its
own size, because the native model has no bin at the swapped length of 1 um and ngspice would stop the sweep, which
the sign-off counts as no catch. The integrator has no native device.

The power-down fault cuts the inverter's input from `pd` but leaves the NMOS clamps on `pd`. The inverter's input
sits near 0 V on ngspice's shunt of 1e12 Ohm, so `pd_n` stays high: the PMOS clamps are off and the `ibias` switch
stays closed, and the reference current flows into the clamped `vbr`. That gives about 2.05 uA, and the start-up
diode of `vbpc`, which its clamp no longer holds, adds about 0.3 uA that decays through the window. The plan's
50 uA assumed that every clamp hangs after the inverter.

The tail fault could not be tiled at first: with 43 n2 fingers in the bottom rows instead of 62, the rows fold into
three, and `vbn`, which may rise only in the gaps between capacitor columns, found every gap taken. The riser
placement now moves a net that finds no column ahead of the others and starts again, which leaves the landed
layout unchanged (compared with KLayout's layout diff).
