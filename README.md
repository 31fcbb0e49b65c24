# pausize

pausize sizes and tiles analog blocks on the SKY130 PDK at 3.3 V. It builds gm/ID tables from ngspice sweeps at
every corner of the specification, sizes a circuit from those tables in Tcl, writes the schematic netlist, and tiles
hand-drawn Magic leaf cells into a layout to the finger counts that the sizing chose. The first block is the first
integrator of the second-order incremental sigma-delta ADC in the column front end of an intraoral dental X-ray
imager, and the second the imager's 2x2 high-dynamic-range pixel group with a 4x4 patch of groups on their column
lines.

## Tools

You need these on the PATH, with the SKY130 PDK under `$PDK_ROOT` (`$PDK_ROOT/sky130A`):

| Tool | Use |
|---|---|
| ngspice 45 | table sweeps and benches |
| Magic 8.3 | leaf cells, tiling, extraction |
| netgen | LVS inside the sign-off |
| KLayout | DRC inside the sign-off, layout pictures |
| tclsh 8.6 with tcllib | pausize itself and its tests |
| `signoff` | the project's sign-off |

The `signoff` command judges what pausize built: DRC, LVS, extraction and every row of the specification on the
extracted netlist at every corner and under mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Building

Run these two commands from the project root:

    make
    make test

`make` builds the gm/ID tables (`pausize table`), and for the integrator, the column readout and the pixel group it
runs the sizing (`pausize size integrator`, `pausize size column`, `pausize size pixel`), writes the schematic
netlists (`pausize netlist`) and tiles the layouts (`pausize tile`). `make pixel` builds the column readout and the
pixel group alone. The column readout is sized first, because the pixel group takes its bias current. Everything
goes under `build/`:

| Output | Contents |
|---|---|
| `build/tables/<corner>/<unit>.tbl` | gm/ID table of one unit finger at one corner (binary form) |
| `build/integrator/record.dict`, `record.txt` | design record: fingers of every device, the switches' time constants, each biased device's predicted ID, gm, gds and VGS at each corner in phase 1 and in phase 2 with the bank on, and the GBW of phase 2 |
| `build/integrator/integrator.spice` | schematic netlist |
| `build/gds/integrator.gds` | layout |
| `build/column/record.dict`, `record.txt` | design record of the column readout: the bias sink's fingers and current, the gain select comparator's devices and capacitors, the threshold step, and at each corner the line's predicted capacitance, both settling steps, the sink's headroom and the comparator's gains |
| `build/column/gain_select.spice` | schematic netlist of the gain select comparator |
| `build/pixel/record.dict`, `record.txt` | design record of the pixel group: sizes of the capacitors, photodiode and devices, and at each corner the predicted sense and overflow node capacitances, ratio, conversion gains, full wells, follower levels and the column sink's headroom |
| `build/pixel/pixel_quad.spice`, `pixel_patch.spice` | schematic netlists of the group and the patch |
| `build/gds/pixel_quad.gds`, `pixel_patch.gds`, `gain_select.gds` | layouts |

`make test` runs the project tests (`tclsh tests/all.tcl`) and then `signoff run` whole on
`signoff/integrator.toml` and on `signoff/pixel.toml`. After the sign-offs, `make datasheet` writes their figure
tables into the datasheets, `doc/integrator.md` and `doc/pixel.md`, and `make picture` renders the layout pictures
that they show.
The locked limits are in `signoff/integrator.limits.toml`, `signoff/pixel.limits.toml` and
`signoff/modulator.limits.toml`, which are copies of the project's locked specification and must not be edited.
`signoff/pending` lists every row that is not met yet, with its reason.

## gm/ID tables

`pausize table` sweeps every unit finger in ngspice at every corner of the specification and writes one table for
each finger and corner, `build/tables/<corner>/<unit>.tbl`. A row that holds its figure at a corner moved to
another temperature adds that case as a corner of its own: the row `settle_slow_hot` adds `ss_cold_t85`, ss at
85 C with the slow corner's parasitics, so that the sizing predicts it too. A table holds ID, gm, gds, gmb, Cgg,
VDSAT and VTH on this grid:

| Axis | Points |
|---|---|
| VGS | 0 to 2.2 V in 20 mV steps, then to 3.3 V in 50 mV steps |
| VDS | 0 to 0.3 V in 25 mV steps, to 1.0 V in 50 mV steps, then to 3.3 V in 100 mV steps |
| VSB | 0 to 2.0 V in 250 mV steps |

ngspice runs the sweeps with the kit's settings (`ngbehavior=hsa`), in a `.spiceinit` that `pausize table` writes
into each corner's folder, because the sign-off simulates in that mode too. The modes agree for the thick-oxide
devices at tt and move their ID by about 1 % at ss/-20 C, and the native follower of the pixel (`nv06`) has a
threshold about 0.1 V higher in the HSPICE mode.

ID is the current into the drain terminal, so at high VDS and temperature it includes a few percent of
impact-ionisation current. A p finger's voltages and currents are stored as positive magnitudes. A lookup
interpolates ID, gm, gds and gmb along VGS in their logarithm and the other quantities linearly, and blends the
neighbouring VDS and VSB rows at equal overdrive.

The file is a text header followed by little-endian float32 data. The header names the unit finger's model and
geometry, the corner's process and temperature, the model library, the grid, what ID is, and the length and CRC-32
of the data. The reader refuses a table that is cut short, garbled or in the other byte order, and a table whose
header no longer matches the unit finger (to 1 ppm), the grid (to 1 nV), the corner or the model library under
`$PDK_ROOT`. `make` runs `pausize table` every time, which checks every table and sweeps again only the corners
whose tables it refuses.

`pausize export FOLDER` writes the text form of every table, for reading or plotting. `make bench` loads both forms
and sizes the integrator from each, with the sizing pinned to one core. In the run made with the change that brought
the binary form, the 21 tables took 35.2 MB against 208 MB of text and loaded in 0.13 s against 44.5 s, and
`pausize size integrator` took 1.9 s against 51 s, with byte-identical records. The text tables of commit 8b77108,
on a 10 mV VGS grid, took 484 MB, and the sizing from them took 85 s on the same machine.

Both table forms were compared with fresh ngspice operating points at five fixed points in every table
(`tests/table.test`). Their worst error is 6.9 % in ID and 11 % in gmb, in weak inversion at ss/-40 C with the body
bias halfway between two VSB rows. The first landing's text tables were off by 7.4 % and 12 % at the same points,
because both grids share the 250 mV VSB step. The pixel's follower unit came after the text tables, so its figures
are held to those worst errors of the first units instead of to a text table.

## Source tree

The code that every block shares lives in `lib/`: tables, corners, unit fingers and their leaf cells, sizing
helpers, the design record, the netlist writer, the row tiler and the MiM reader. Each block has its own folder
under `blocks/`, which holds its sizing (`size.tcl`), its floorplan (`tile.tcl`) and its benches. `pausize size
NAME` finds a block by its folder, so adding a block touches no other block.

| Folder | Contents |
|---|---|
| `lib/` | shared code |
| `blocks/integrator/` | sizing, floorplan, benches and loop model of the first integrator |
| `blocks/pixel/` | sizing, leaf cell, floorplan, testbench drive, benches and fill factor of the pixel group and patch |
| `blocks/column/` | sizing, gain select leaf cell and the `column` and `gainsel` benches of the column readout |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | project tests, with their own inputs in `tests/cases/` |
| `bench/` | benchmarks of pausize itself (`make bench`) |
| `doc/` | design review and studies |

## Integrator

The OTA is a telescopic cascode with an NMOS input pair and a cascoded PMOS mirror. Its tail follows the phases:
about 8 uA flows while the integrator only holds its output, and a bank of 22 tail fingers joins through a switch
while `phi2` is high, for about 80 uA in phase 2. Each bias line (`vbn`, `vbnc`, `vbpc`) is fed from its 2 uA branch
through a switch that opens while `phi1` is low, and floats on eight MiM units of decoupling from the ring of the
capacitor array. The kicks that the bank and the output steps give the lines then stay constant through phase 2
instead of decaying with a 100 ns time constant, which had the output creep out of its 1 mV band. When the bank
switches on, it lifts the held `vbn` line by about 70 mV (the `settle` bench at tt in the CI run of commit cdf4857),
which raises the phase 2 current above the mirror ratio. `doc/settling.md` compares this tail with a tail boost and
lists the figures with the runs that made them.

The sampling capacitor is split into two halves, Csa and Csb, with a common top plate. Both halves sample `vin`
in phase 1. In phase 2 each half goes to `vrefp` while its select (`daca` or `dacb`) is high and to `vrefn` while it
is low, so the two selects give the three DAC levels of the loop, with two codes for the middle level. Each
reference switch's gates are driven through transmission gates from `phi2d` and `phi2d_n` while its code is chosen,
and are held off otherwise. A half therefore reaches a reference only in phase 2, no code joins `vrefp` to `vrefn`,
and the switch gates are charged from the clock lines, as those of the sampling switches are. Change the selects
only while `phi2d` is low.

| Code (`daca`, `dacb`) | Csa to | Csb to | Level |
|---|---|---|---|
| 1, 1 | `vrefp` | `vrefp` | upper |
| 1, 0 | `vrefp` | `vrefn` | middle |
| 0, 1 | `vrefn` | `vrefp` | middle |
| 0, 0 | `vrefn` | `vrefn` | lower |

Every switch is a transmission gate sized so that its time constant with the capacitance it switches stays under
1 ns at every corner, with the MiM capacitance of that corner and 0.2 pF more for the plate's wiring and the
switches' junctions.

While `pd` is high, every bias line and branch node is clamped to its rail and the `ibias` branch is open, and the
block draws a few nanoamperes of leakage with the clocks stopped. After a power-down the lines must charge again
before the OTA settles. A latch (`wake`) is set while `pd` is high and cleared when `rst` falls, and while it is set
each line is cut from its branch and fed by a start-up branch of its own, which mirrors its reference branch at eight
times the current into eight times the diode fingers, so that the line charges at 16 uA to the level of its
reference. Hold `rst` high for 0.6 us after `pd` falls. A conversion's own reset leaves the lines alone, because
cutting the start-up branches disturbs the reference nodes for some tens of nanoseconds. The latch may power up in
either state, so assert `pd` once after the supply comes up. `doc/power.md` gives the sequence and the figures with
the runs that made them.

While `rst` is high, Ci is shorted and the output is pulled to `vcm`, because the 8 uA of phase 1 cannot slew the
output back by 1 V. Opening the reset switches kicks the output and the summing node by about 110 mV (a probe of the
`dac` deck on an extracted layout of this work at tt, with `v(xdut.vsum)` written out), and the OTA
needs most of 20 ns to recover at the phase 1 current. End `rst` at least 20 ns before `phi2` rises, as the `dac`
bench does.

The port `phi2b` of the first release, which switched the tail boost, is gone.

## Pixel group

`pixel_quad` is a 2x2 group of high-dynamic-range pixels at an 18.5 um pitch. Each pixel has a 5 um photodiode on
its sense node with C0 (15 fF) and a native source follower, an LO switch to its overflow node with C1 (350 fF), a
BIN switch to the junction that the four pixels share, and SEL to its column line. One RST transistor joins the
shared junction to `vrst`. With LO low a pixel reads in high gain, with LO high in low gain, about ten times lower,
and with every LO and BIN high the group reads the charge of all four pixels through one follower. `pixel_patch`
places 4x4 groups on 8 column lines. At the foot of each line sit its bias sink, two `n2` fingers mirrored 1:1 from
the `ibias` port, and a gain select comparator (`gain_select`), which picks the high-gain or the low-gain sample by
comparing the high-gain sample with the same pixel's reset sample less the threshold. The leaf cell is drawn by
`blocks/pixel/leaf.tcl`, the comparator by `blocks/column/leaf.tcl` and the patch by `blocks/pixel/tile.tcl`.
`doc/pixel.md` gives the ports, the operating modes, the design records' predictions and the figures.

## Layout

Each transistor is a whole number of unit fingers (`lib/devices.tcl`), drawn in Magic by `lib/leaf.tcl`, so the
gm/ID table of a unit finger holds for every finger of the layout. The tiler (`lib/tile.tcl`) places the fingers in
rows inside tap rings, with the input pair interleaved between dummies. Each row brings its pins up on met2 to
horizontal met3 tracks in the channel above it, and met4 risers join the tracks of each net and carry the port
labels. The risers of the clocks, selects, reset and power-down keep away from the summing node, the top plate of
Cs, the output and the held bias lines, and pass over none of the summing node's pins. Two other risers whose spans
do not meet may share a column.

The integrator's MiM units (`blocks/integrator/tile.tcl`) form an array four units wide inside a ring of dummy
units. Ci takes the even squares of a checkerboard, and the odd squares pair up about the centre of the array and
go to Csa and Csb in turn, so that Csa, Csb and Ci share one centroid.

## Benches

The benches are run by the sign-off on the extracted netlist.

| Bench | Figures |
|---|---|
| `openloop` (`blocks/integrator/openloop.sp`) | `gain_db`, the least open-loop gain at 10 Hz with the output held at 1.3 V, 1.8 V and 2.3 V by a DC-only loop, and `ugf_mhz` and `pm_deg`, the unity-gain frequency and phase margin with the phase 2 load and a 0.25 pF next stage. `gain_db` is read in phase 1, with the bank off and each held line at its branch level. In phase 2, as the integrator runs, the gain is lower, so budget the loop with the specification's 70 dB |
| `settle` (`blocks/integrator/settle.tcl`) | `t_settle_ns`, the later of the times at which the output last leaves the band of +/- 1 mV around its end value, after a 1 V step up and then down, each in a phase 2 held for 197 ns, timed from the 50 % point of `phi2`; `i_active_ua`, the mean `vdd` current over ten 10 MHz cycles of alternating steps; `i_clock_ua` and `i_select_ua`, the mean current that the clock and reset drivers and the `daca` and `dacb` drivers deliver over the same cycles; and `kick_vbn_mv`, `kick_vbnc_mv` and `kick_vbpc_mv`, the largest excursion of each bias line in phase 2 |
| `noise` (`blocks/integrator/noise.tcl`) | `vn_in_uv`, the noise per sample at the input: `.noise` across Ci of the phase 2 network with each closed switch replaced by its probed on-resistance, divided by Cs/Ci, with kT/Cs of the sampling added; `vn_out_uv`, the same at the output; and the three largest contributors |
| `power` (`blocks/integrator/power.tcl`) | `i_off_na`, the mean `vdd` current from 1.5 us to 2.5 us of a run that is active until `pd` rises at 0.5 us, with the clocks stopped and the reference source on; and `t_wake_us`, from the fall of `pd` to the end of the first phase 2 after which every end-of-phase output lies within 1 mV of the same instance's own final value, with `rst` held high for 0.6 us and a 1 V step in every cycle after it. It prints the time at which each held line comes within 1 mV of its final level |
| `dac` (`blocks/integrator/dac.tcl`) | `step_err_mv`, the worst error of the output step of the four DAC codes, each from reset, against Cs/Ci (vin - vref), with Csa, Csb and Ci read from the extracted netlist |
| `trust` (`blocks/integrator/trust.tcl`) | `gm_err_pct` and `id_err_pct`, the worst error of a biased device's summed fingers at the operating points of phase 1 and of phase 2 with the bank on, against the design record's prediction and against the table read at the measured voltages; `gbw_err_pct`, the predicted GBW with the wiring read back against the open-loop gain at 2 MHz times 2 MHz; and beside them `gbw_mhz`, `gbw_predicted_mhz`, `gbw_prelayout_mhz`, `ugf_mhz` and `pm_deg` |
| `loop` (`blocks/integrator/loop.tcl`) | `window_excess_mv`, how far the first integrator leaves 1.3 V to 2.3 V, and `levels`, the levels over the input span after a gain and offset fit, in a behavioural model of the planned loop with Csa, Csb and Ci read from the extracted netlist with the wiring in parallel with each, each the worst of the dead bands 0.55, 0.7 and 0.85 and the two cases with one threshold at each edge of the offset budget |

The pixel group's benches run on the extracted `pixel_quad` with an ideal bias current and the column's
capacitance on each line. The column readout's benches run on the extracted `pixel_patch`, with the rows beyond the
patch added on each line as capacitance scaled from its extracted wiring and one SEL device:

| Bench | Figures |
|---|---|
| `gain` (`blocks/pixel/gain.tcl`) | `ratio_err_pct`, the simulated ratio of the high-gain to the low-gain column step for the same charge, against the ratio of the capacitance summed on the sense and overflow nodes to that of the sense node, each from the extracted wiring and each device's own capacitance at its operating point; and beside it the capacitances, the same read from an AC current into the node, and the conversion gains |
| `binning` (`blocks/pixel/binning.tcl`) | `sum_err_pct`, the worst error of the binned charge against the injected sum over unequal patterns from 2 % to 100 % of the binned range, after a calibration with one pattern at 50 % |
| `column` (`blocks/column/column.tcl`) | `t_settle_us`, the slower of a falling and a rising 1 V step of every line to 1 mV, each from the previous row's level and judged less the selected pixel's own drift; `i_bias_ua`, the largest current through an extracted sink with every line held at its reset level |
| `gainsel` (`blocks/column/gainsel.tcl`) | `right`, 1 only if every comparator picks the high-gain sample at the threshold less 3 % of the range and the low-gain sample at the threshold plus 3 %; `trip_err_pct`, the far end of each comparator's last bracket from the threshold charge after a search, in % of the high-gain range |

To run one bench while you design, use for example
`signoff sim signoff/integrator.toml openloop --corner tt --samples 0`.

`pausize size integrator -record build/integrator/record.dict -wiring NETLIST -out FOLDER` takes the design record as
it stands, reads the wiring of `vout`, the summing node and across Ci back from an extracted netlist, and adds the
GBW with that wiring beside the pre-layout one. The `trust` bench runs it on the netlist that it judges.

## Planted faults

`signoff/integrator.toml` lists five faults, each a patch under `tests/faults/` that the sign-off applies to a copy
of the project, builds and runs against one check: the table builder sweeping with W and L swapped and the table
lookup taking another corner's table (`spec:gm_match`), the sizing giving the tail a quarter of its fingers
(`spec:settle_at_corners`), and the tiler cutting `pd` from the power-down inverter (`lvs` and
`spec:i_off_at_corners`). `doc/trust.md` gives the figure expected of each and the figure that the run gave.
`signoff/pixel.toml` lists eight: the group node cut from one BIN drain (`lvs` and `spec:binned_sum`), every BIN gate
on its row's LO line (`lvs` and `spec:gain_ratio`), the `ibias` reference drawn with one finger (`lvs` and
`spec:column_bias`) and the comparator's input capacitor joined to the threshold side's input (`lvs` and
`spec:gain_select_branch_at_corners`). `doc/pixel.md` gives their figures.

## Documents

| Document | Contents |
|---|---|
| `doc/integrator.md` | the integrator's datasheet: ports, operating sequence, figures, wall times and layout |
| `doc/design_review.rst` | every review finding, its fix and the test or run that covers it |
| `doc/loop_range.md` | the incremental loop and the first integrator's range in it |
| `doc/settling.md` | the tail that follows the phases, the held bias lines and the settling figures |
| `doc/power.md` | power-down, the start-up branches and the wake-up figures |
| `doc/noise.md` | the noise bench, the noise figures and the sizing for noise |
| `doc/trust.md` | the trust bench, the predictions against the extracted layout, and the planted faults |
| `doc/pixel.md` | the pixel group's datasheet: ports, operation, design, benches, figures and planted faults |
| `doc/readout_rules.md` | rules for the pixel and column readout benches |
