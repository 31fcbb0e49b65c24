# Pixel group

The pixel group is a 2x2 group of high-dynamic-range pixels at a pitch of 18.5 um, drawn with the 3.3 V devices of
SKY130. Each pixel has a photodiode on a sense node that carries the small capacitor C0 and the gate of a native
source follower. A lateral-overflow switch (LO) joins the sense node to an overflow node that carries the large
capacitor C1, and a BIN switch joins the overflow node to a junction that the four pixels share. One reset
transistor (RST), shared by the group, connects that junction to `vrst`, and SEL connects each follower to its
column line. The group has 17 transistors. `pixel_patch` places 4x4 groups, 8 rows by 8 columns of pixels, on one
column line per pixel column. At the foot of each line sit its bias sink and a gain select comparator
(`gain_select`), which picks the high-gain or the low-gain sample of each pixel. `pixel_strip` is the same
readout one group wide: four groups on two lines, with their foot.

![Layout of the pixel group](pixel_quad_layout.png)

The picture is rendered from `build/gds/pixel_quad.gds` by `doc/layout_picture.py` (`make picture`). Each pixel
has its photodiode in its lower left corner (green) and its transistors in two strips of diffusion to the right of
it, LO and BIN in one, the follower and SEL in the other. C0 lies at the right end of that band and C1 over the
upper half of the pixel, both on a ground plane of met3 that is also their bottom plate and that leaves the
photodiode open. The row lines run on met1 under C1, the column line and the supply on met2. The group's reset
transistor lies under C1 of the lower left pixel.

The group and its column readout meet every row of the specification at every corner and in every mismatch sample.
The HG/LG ratio lies within 0.23 % of the ratio of the summed capacitances, the binned readout within 0.68 % of the
injected sum, every column line settles within 1.37 us with the bias current at 6.5 uA, and each comparator trips
within 0.84 % of the high-gain range of its threshold. The figures below come from the pixel sign-off in the
clean-clone CI run of commit 42e3a2e on 2 cores, which ended `SIGNOFF PASS` and took 303 s.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 3.3 V, 0 V | supply of the followers, and ground, the p-substrate and the capacitors' bottom plates |
| `vrst` | input | 1.5 V | reset level of the sense and overflow nodes |
| `rst` | input | 3.3 V logic | shared reset transistor of the group |
| `lo0`, `lo1` | input | 3.3 V logic | LO switches of the lower and the upper row |
| `bin0`, `bin1` | input | 3.3 V logic | BIN switches of the lower and the upper row |
| `sel0`, `sel1` | input | 3.3 V logic | row selects |
| `col0`, `col1` | output | 0.4 V to 1.4 V | column lines of the left and the right pixel |

`pixel_patch` has the same supplies and `vrst`, the rows `rst0` to `rst3`, `lo0` to `lo7`, `bin0` to `bin7` and
`sel0` to `sel7` from the bottom up, the columns `col0` to `col7` from the left, and the column readout's own ports.
`pixel_strip` has the same rows and the columns `col0` and `col1` with their outputs.

| Port | Direction | Level | Description |
|---|---|---|---|
| `ibias` | input | 6.5 uA | reference current of the column sinks, into a diode of as many fingers as a sink |
| `cbias` | input | 2 uA | reference current of the comparators, into a one-finger diode; each comparator's tail and second stage carry the same |
| `vthr` | input | 0 V, stepping by 0.6744 V | threshold line, common to every comparator |
| `azb` | input | 3.3 V logic, active low | closes the comparators' auto-zero switches |
| `lg0` to `lg7` | output | 3.3 V logic | high when the pixel's signal is above the threshold, which picks the low-gain sample |

## Operation

The sense node is the n side of the photodiode. Reset puts it at `vrst`, and collected charge pulls it down, so a
larger signal gives a lower column voltage. Reset a pixel with `rst`, its row's BIN and LO high. When `rst` and BIN
fall, the sense node and the overflow node hold the reset level.

In full resolution, read the high-gain sample with LO low, so that the charge sits on the sense node alone, then
raise LO and read the low-gain sample, where the sense node and the overflow node share it. Then reset and read the
two reset levels, the high-gain one after LO falls again. During integration LO may sit at an intermediate level so
that charge beyond the high-gain range spills onto C1, and RST at an intermediate level so that the shared junction
drains to `vrst`. These intermediate levels are not benched yet.

In binning mode, hold both rows' LO and BIN high after the reset. The charge of the four pixels then shares the four
sense nodes, the four overflow nodes and the shared junction, and you read it through any one follower of the group.

| Mode | `rst` | BIN | LO | Node that holds the charge |
|---|---|---|---|---|
| reset | high | high | high | all at `vrst` |
| high gain | low | low | low | sense node, Csn |
| low gain | low | low | high | sense node and overflow node, Csn + Con |
| binning | low | high, both rows | high, both rows | the whole group |

### Row readout and gain select

Each line's comparator compares the high-gain sample with the same pixel's reset sample, taken after it, less the
threshold. With `azb` low, each input of the comparator's pair is closed on its own drain, so the input capacitors
`cin` (from the line) and `ct` (from `vthr`) store the high-gain sample and the pair's offset. Raise `azb`, read the
low-gain sample, reset the pixel, lower LO and wait for the reset sample. The line's rise from the high-gain sample
to the reset level then reaches the pair through `cin`. Step `vthr` up by the threshold step, which reaches the other
input through `ct`. `lg` goes high, for the low-gain sample, when the line rose by more than the threshold step. The
outputs are static and hold while the inputs are held.

| Step | `azb` | `vthr` | Line |
|---|---|---|---|
| high-gain sample, 2 us after the charge | low | 0 V | high-gain level |
| low-gain sample, then reset, release and LO low | high | 0 V | low-gain level, then reset level |
| reset sample, 2 us after the release | high | 0 V | reset level |
| decision, 0.3 us after the step | high | 0.6744 V | reset level |

Lower LO after the release and before the reset sample, so that the reset sample carries the same LO edge as the
high-gain sample. With LO still high at the reset sample, the comparator picks the low-gain sample below the
threshold.

The threshold is 80 % of the high-gain range, a drop of 0.8 V of the sense node from its reset level. The step
on `vthr` is the line's drop for that sense node drop at tt, 0.6744 V, from a DC run of the schematic follower,
SEL and sink that `pausize size column` makes. The tables give 0.6847 V, because they put the follower's gain about
1.5 % high, which would move the trip by more than 1 % of the range.

## Design

`pausize size pixel` sizes the group. C0 is a square of 2.6 um and C1 17 um by 10.1 um, the least on the drawing grid
that reach 15 fF and 350 fF. The photodiode is 5 um square. Its junction capacitance, 21.4 fF at the 1.5 V reset level
at tt, is half of the sense node, so a larger photodiode would lower both the high-gain conversion gain and the
ratio. At 25 um2 the ratio is near 10. The photodiode's uncovered area is 7.27 % of the pixel, as
`blocks/pixel/fill_factor.py` reads it from the layout of commit e24b177 (`tests/pixel.test` runs it) (the diffusion under the diode marker, less what li1, any metal
or the MiM plate covers, over a quarter of the group).

The follower is a native device (`nfet_03v3_nvt`, W = 1 um, L = 0.6 um), whose table `nv06` the sizing reads. Its
output sits about 0.23 V below the sense node at the column's 6.5 uA, with a gain of 0.86. At the bottom of the range
the native device carries the bias current below VGS = 0, where the tables end, and the design record takes the
column at the sense node's own level there. The switches are thick-oxide devices of 0.84 um by 0.5 um, SEL 1 um by
0.5 um.

The design record that `pausize size pixel` writes (the build of commit 42e3a2e) predicts at each corner:

| Figure | tt | ss/-20 C | ff/85 C |
|---|---|---|---|
| sense node Csn | 42.2 fF | 44.0 fF | 40.5 fF |
| overflow node Con | 372 fF | 412 fF | 333 fF |
| HG/LG ratio (Csn + Con)/Csn | 9.81 | 10.38 | 9.22 |
| high-gain conversion gain at the column | 3.26 uV/e- | 3.15 uV/e- | 3.37 uV/e- |
| low-gain conversion gain at the column | 0.333 uV/e- | 0.304 uV/e- | 0.366 uV/e- |
| column at reset | 1.27 V | 1.21 V | 1.34 V |

The full wells over the 1 V range of the sense node are 263 ke- in high gain, 2.59 Me- in low gain and 10.3 Me-
binned, at tt. The record's wiring allowances (5 fF on the sense node, 20 fF on the overflow node) come from the
extraction of the first layout, where most of the overflow node's wiring is C1's top plate against the ground plane
around its edge. The extracted group at tt has Csn 43.3 fF, Con 372.5 fF and a ratio of 9.60.

### Column readout

`pausize size column` sizes the column readout before the group, because the group's predictions take its bias
current. The falling step of a line sets the current: only the sink discharges the line, at I/C, until the line
comes within I/g of its level, and then the line settles with the time constant of the follower's conductance g and
SEL's resistance in series. The line's capacitance is 1,204 rows of a wiring allowance of 4.5 fF, the extracted
wiring of the first patch's line, and SEL's source junction, plus the comparator's input capacitor. The sizing
takes the least current, on a 0.5 uA grid, for which the slower step of every corner settles within 65 % of the
2 us limit: 6.5 uA. Two `n2` fingers a line keep 0.15 V over VDSAT at the bottom of the range and 0.05 V at the end
of the 1 V fall, which lies 0.15 V below the range. The column's design record of the build of commit 42e3a2e
predicts:

| Figure (design record) | tt | ss/-20 C | ff/85 C |
|---|---|---|---|
| line capacitance, 1,204 rows | 6.29 pF | 6.94 pF | 5.66 pF |
| falling step to 0.1 % | 1.18 us | 1.27 us | 1.06 us |
| rising step to 0.1 % | 0.62 us | 0.61 us | 0.64 us |
| sink headroom at the bottom of the range | 0.28 V | 0.23 V | 0.34 V |

The comparator is a thick-oxide NMOS pair (`n1` fingers) on a PMOS mirror (`p1`), with a 2 uA tail (`n2`), a PMOS
second stage of two `p1` fingers on an `n2` sink, and an output inverter. Its auto-zero switches are PMOS devices
(0.42 um by 0.5 um), since the inputs sit at about 2.2 V, where an NMOS switch would have under 1 V of gate drive.
`cin` and `ct` are MiM capacitors of 7 um by 7 um, about 102 fF, whose bottom plates lie on the line and on `vthr`
and shield the inputs from the devices under them. The same record predicts a first-stage gain of 139 and a second-stage
gain of 195 at tt, so 68 uV at the line swing the second stage over half the supply, and 319 uV of sampled noise at
the line. The cell is 18.5 um wide, the column pitch, and 17.7 um tall.

## Benches

| Bench | Figures |
|---|---|
| `gain` (`blocks/pixel/gain.tcl`) | `ratio_err_pct`, the simulated ratio of the high-gain to the low-gain step at the column for the same 1 fC into pixel 00's sense node, against (Csn + Con)/Csn. Csn is summed on the sense node with LO low and Csn + Con on the sense and overflow nodes with LO high, each at the operating point just before its injection, from the extracted wiring capacitors, weighted by 1 - w where w is the other end's gain from the node, and each device's own charge at its operating point from an AC run of that device alone. `csn_ac_ff` and `ctotal_ac_ff` read the same capacitances from an AC current into the node, as a check of the sum. |
| `binning` (`blocks/pixel/binning.tcl`) | `sum_err_pct`, the worst error of the binned charge against the injected sum over five unequal patterns at 2 %, 10 %, 25 %, 75 % and 100 % of the binned range, after a calibration with one pattern at 50 %. The range is the design record's binned full well at tt, the same charges at every corner. A pattern that takes the column below the sink's VDSAT, where the ideal load no longer stands for the sink, makes the run print 100 % with the measured figure beside it. |
| `column` (`blocks/column/column.tcl`, on `pixel_patch`) | `t_settle_us`, the slower of a falling and a rising 1 V step of every line to 1 mV: row 0 at its reset level and row 1 charged 1 V lower, selected in turn, each step timed from the 50 % point of the new row's SEL edge. `i_bias_ua`, the largest current through an extracted sink with every line held at its reset level by a source and every SEL off. |
| `gainsel` (`blocks/column/gainsel.tcl`, on `pixel_strip`) | `right` and `trip_err_pct` for the comparators of both lines, with charge injected into pixel row 0 and the readout of the table above, less the low-gain read, which does not touch the comparator. A slow ramp of current first reads the charge at which each sense node has fallen by the threshold (0.8 V) and by the range (1 V). `right` is 1 only if every comparator picks the high-gain sample at the threshold less 3 % of the range and the low-gain sample at the threshold plus 3 %. Six halvings of the bracket between them then find each trip, and `trip_err_pct` is the far end of the last bracket, 0.094 % of the range wide, from the threshold charge. |

`gain` and `binning` run on the extracted `pixel_quad` with an ideal bias current and the column's capacitance on
each line, as the design records give them. `column` and `gainsel` add the rows beyond the patch on each line as
a capacitor: for each of the 1,196 rows, the line's extracted wiring over its 8 rows, less the capacitors to the
foot's own nets, plus one SEL device's capacitance from an AC run at the line's two levels. Both hold every group
but the one under test at reset, so that no node floats. `column` judges each line less its selected pixel's own
drift, the sense node scaled by the line's step over the sense nodes' step, because the photodiode's leak at
85 C moves a held sense node by about 0.5 mV/us (an operating point of the photodiode alone, about 20 pA at 1.45 V). `gainsel` runs its decks with a charge tolerance of 0.01 fC, since
the default of 10 fC moved the reset level of the line by up to 2 mV between conversions.

The `gain` transient carries a second, dark copy of the group, and each step is read against it, so that the leakage of the floating nodes drops out: a probe of the bench without the copy, on the
extracted group at ff/85 C, found 0.58 mV/us on a sense node. The `binning` bench does not subtract leakage: in the
clean-clone CI run of commit 2d6f490, by the node currents of its own run at ff/85 C, about 0.56 points of its
0.82 % came from the junction leakage of the joined node over the 1.7 us between the samples.

To run a bench while you design, use for example `signoff sim signoff/pixel.toml gain --corner tt --samples 0`.

## Figures

Every figure below comes from the extracted layout. The corners are tt at 27 C, ss at -20 C with high resistance and
capacitance, and ff at 85 C with low resistance and capacitance. The two gain select rows also run 30 mismatch
samples at tt, which the last column of the `gainsel` table gives as the least to the greatest figure; the other
rows have none. The wall time of a run is that
of the sign-off's run folder, on 2 cores with two runs at a time.

<!-- figures generated by doc/datasheet.tcl -->
Generated by doc/datasheet.tcl from build/signoff/pixel/spec with the limits of signoff/pixel.limits.toml, signoff/pixel.toml.

### binning

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| cg_binned_uv |  | 0.08023 | 0.07184 | 0.09019 |
| node_spread_mv |  | 0.000 | 0.000 | 0.000 |
| column_drift_mv |  | 0.01030 | 0.005000 | 0.08140 |
| range_ke |  | 1.034e+04 | 1.034e+04 | 1.034e+04 |
| total_dark_ke |  | 206.8 | 206.8 | 206.8 |
| err_dark_pct |  | -0.2994 | 0.02740 | -0.6758 |
| total_tenth_ke |  | 1034 | 1034 | 1034 |
| err_tenth_pct |  | -0.08970 | -0.05750 | -0.07000 |
| total_quarter_ke |  | 2585 | 2585 | 2585 |
| err_quarter_pct |  | -0.05400 | -0.02460 | -0.08260 |
| total_three_quarters_ke |  | 7756 | 7756 | 7756 |
| err_three_quarters_pct |  | -0.1305 | -0.1181 | -0.1582 |
| total_full_ke |  | 1.034e+04 | 1.034e+04 | 1.034e+04 |
| err_full_pct |  | -0.4052 | -0.3563 | -0.4906 |
| sum_err_signed_pct |  | -0.4052 | -0.3563 | -0.6758 |
| sum_err_pct | <= 2 % | 0.4052 | 0.3563 | 0.6758 |

### column

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| t_settle_us | <= 2 us | 1.353 | 1.334 | 1.369 |
| t_fall_us |  | 1.353 | 1.334 | 1.369 |
| t_rise_us |  | 0.6151 | 0.5646 | 0.6756 |
| step_fall_v |  | 0.9992 | 0.9978 | 0.9973 |
| step_rise_v |  | 0.9987 | 0.9974 | 0.9935 |
| i_bias_ua | <= 10 uA | 6.520 | 6.510 | 6.531 |
| v_top |  | 1.180 | 1.127 | 1.231 |
| c_wiring_row_ff |  | 4.862 | 4.862 | 4.862 |
| c_sel_ff |  | 0.8064 | 0.8666 | 0.7412 |
| c_row_ff |  | 5.669 | 5.729 | 5.604 |
| c_added_pf |  | 6.780 | 6.852 | 6.702 |
| c_line_pf |  | 6.825 | 6.897 | 6.747 |

### gain

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| ratio_err_pct | <= 5 % | 0.1711 | 0.1304 | 0.2264 |
| ratio_sim |  | 9.616 | 9.550 | 9.805 |
| ratio_est |  | 9.600 | 9.538 | 9.783 |
| ratio_node |  | 9.588 | 9.528 | 9.768 |
| csn_ff |  | 43.31 | 49.05 | 37.48 |
| con_ff |  | 372.5 | 418.8 | 329.1 |
| ctotal_ff |  | 415.8 | 467.8 | 366.6 |
| csn_ac_ff |  | 43.32 | 49.05 | 37.48 |
| ctotal_ac_ff |  | 415.8 | 467.8 | 366.6 |
| cg_hg_uv_e |  | 3.107 | 2.763 | 3.560 |
| cg_lg_uv_e |  | 0.3231 | 0.2893 | 0.3631 |

### gainsel

| Figure | Limit | tt | ss/-20 C | ff/85 C | 30 samples at tt |
|---|---|---|---|---|---|
| trip_err_pct | <= 2 % | 0.5626 | 0.8438 | 0.3750 | 0.2813 to 0.7499 (30) |
| right | >= 1 | 1.000 | 1.000 | 1.000 | 1.000 to 1.000 (30) |

### Wall time

| Bench | Runs | Least s | Median s | Greatest s |
|---|---|---|---|---|
| binning | 3 | 3.1 | 3.2 | 3.2 |
| column | 3 | 15.2 | 17.9 | 20.1 |
| gain | 3 | 10.1 | 10.6 | 10.8 |
| gainsel | 33 | 5.6 | 7.7 | 9.6 |
<!-- end of generated figures -->

## Planted faults

`signoff/pixel.toml` lists eight faults, four patches under `tests/faults/` that the sign-off applies to a copy of
the project, builds with `make pixel` and runs against one check each.

| Fault | Patch | Must fail | Expected | Figure from the run |
|---|---|---|---|---|
| `bin_open_lvs` | the group node's met2 stops below pixel 11's BIN drain | `lvs` | `fj` without one drain in every group | 323 nets in the layout against 307 |
| `bin_open_sum` | the same | `spec:binned_sum` | 75 % | 74.8 % to 100 % |
| `bin_on_lo_lvs` | every BIN gate on its row's LO line | `lvs` | `bin0` to `bin7` without gates | each `lo` port with 8 more gates |
| `bin_on_lo_ratio` | the same | `spec:gain_ratio` | the low-gain node about twice Csn + Con | 104.0 % to 105.2 % |
| `ref_single_lvs` | the `ibias` reference drawn with one finger | `lvs` | the reference at half its width | `Xref` W = 5 um in the layout against 10 um |
| `ref_single_bias` | the same | `spec:column_bias` | about 13 uA in each sink | 13.00 uA to 13.03 uA |
| `cin_on_g2_lvs` | `cin`'s top plate joined to `ct`'s, g1's riser stopped short of it | `lvs` | `cin` on g2 | g2 with two top plates, g1 with none |
| `cin_on_g2_branch` | the same | `spec:gain_select_branch_at_corners` | the high-gain sample picked at both sides of the threshold | 0 at every corner |

The figures are those of the CI run named above. Under `bin_open_sum` the calibration, which puts 40 % of its
charge on pixel 11, reads only 0.6 of its total, and the pattern that puts 85 % on pixel 11 then reads 0.15/0.6 of
its total, 75 % low. At ff/85 C the full pattern of that fault also takes the column below the sink's VDSAT, and the
run prints 100 %. Under `cin_on_g2_branch` both capacitors drive the gate of m2, so the line's rise and the
threshold step both raise it, and the search finds no trip within the 50 % of the range that it covers past the
threshold.
