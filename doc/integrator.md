# Integrator

The integrator is the first integrator of the column's second-order incremental sigma-delta ADC. It samples `vin`
on 1 pF in phase 1 and adds it to its output in phase 2, less one of three DAC levels, with a gain Cs/Ci of 1. The
OTA is a telescopic cascode with an NMOS input pair and a cascoded PMOS mirror, whose tail follows the phases:
8 uA while the output is only held, and about 80 uA in phase 2. The block is 66.8 um wide and 542 um tall on
SKY130 with 3.3 V devices, and it contains its own bias, power-down and start-up circuits.

![Layout of the integrator, bottom on the left](integrator_layout.png)

The picture is rendered from `build/gds/integrator.gds` by `doc/layout_picture.py` (`make picture`), turned so that
the bottom of the block is on the left. The transistor rows lie on the left and middle, the MiM array of Cs, Ci and
the decoupling units on the right.

The block meets every binding row of its specification at every corner and in 30 mismatch samples except one: at
ss and 85 C it settles in 51.2 ns against 45 ns (row `settle_slow_hot`, still on `signoff/pending`). Its devices
run within 2.2 % of the gm and ID that the design record predicts from the gm/ID tables, and its GBW within 9.5 %
of the prediction with the wiring read back ("Trusting the numbers"). The figures below come from the sign-off in
the clean-clone CI run of commit 2fd4e52 on 2 cores, which ended `SIGNOFF OPEN` with only that row open.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 3.3 V, 0 V | supply and ground |
| `vin` | input | 0.3 V to 3.0 V | signal to integrate, sampled in phase 1 from a source of up to 2 kOhm |
| `vrefp`, `vrefn` | input | 1.725 V, 0.875 V | DAC references, 0.85 V apart |
| `vcm` | input | 1.3 V | level of the summing node and of the output after reset |
| `ibias` | input | 2 uA into the block | reference current from the chip's bias generator, taken from a current source as well matched as the benches' PMOS mirror (W 5 um, L 8 um), because the supply current follows it |
| `phi1`, `phi1_n`, `phi1d`, `phi1d_n` | input | 3.3 V swing | phase 1 clocks and their complements |
| `phi2`, `phi2_n`, `phi2d`, `phi2d_n` | input | 3.3 V swing | phase 2 clocks and their complements |
| `daca`, `dacb` | input | 3.3 V logic | DAC selects of the two halves of Cs |
| `rst` | input | 3.3 V logic, high active | resets Ci and pulls the output to `vcm`, and ends the start-up after a power-down |
| `pd` | input | 3.3 V logic, high active | power-down |
| `vout` | output | 1.3 V to 2.3 V | integrator output, for a load of 0.25 pF |

## Operating sequence

Bring the supply up and assert `pd` once. The start-up latch inside the block can come up in either state, and `pd`
sets it. While `pd` is high and the clocks are stopped, the block draws a few nanoamperes. Stop the clocks in
power-down, in either phase, because while they run the switches keep moving charge between `vin` and the
references.

When `pd` falls, keep the clocks running and hold `rst` high for 0.6 us. During that reset each held bias line is
charged by a start-up branch of its own at 16 uA. The end of this reset clears the latch, and from then on the
lines are fed from their 2 uA branches while `phi1` is high and float on their decoupling through phase 2.

Each conversion starts with a reset of 30 ns while `phi1` is high. End it at least 20 ns before `phi2` rises, because
the phase 1 current needs that long to recover from the kick of the reset switches. A conversion then runs one cycle
of the phases below for each sample, at 10 MHz, with rise and fall times of 0.5 ns.

| Phase | High from | High until | Closed |
|---|---|---|---|
| `phi1` | 0 ns | 47 ns | Cs top plate to `vcm`, bias lines to their branches |
| `phi1d` | 0 ns | 48 ns | Cs bottom plates to `vin` |
| `phi2` | 50 ns | 97 ns | Cs top plate to the summing node, tail bank on |
| `phi2d` | 50 ns | 98 ns | each half of Cs to `vrefp` or `vrefn` |

Each complement is the inverse of its clock. Change `daca` and `dacb` only while `phi2d` is low. In phase 2 each
half of Cs goes to `vrefp` while its select is high and to `vrefn` while it is low, and the modulator swaps the two
halves each time it uses the middle level.

| `daca` | `dacb` | Level |
|---|---|---|
| 1 | 1 | upper, `vrefp` |
| 1 | 0 | middle |
| 0 | 1 | middle |
| 0 | 0 | lower, `vrefn` |

## Figures

Every figure below comes from the extracted layout in the sign-off run named above the tables. The corners are tt
at 27 C, ss at -20 C with high resistance and capacitance, ff at 85 C with low resistance and capacitance, and ss at
85 C with the slow corner's parasitics. The samples are 30 mismatch draws with fixed seeds at tt. A blank limit
means that the figure is printed for information and gates nothing.

The clock and reset drivers deliver `i_clock_ua` to the block on top of the supply current `i_active_ua`: 39.6 uA
beside 53.0 uA at tt. The select lines of the reference switches are charged from `phi2d` and `phi2d_n`, so their
charge is part of `i_clock_ua`. `i_active_ua` is measured with `daca` and `dacb` held, and the 0.85 uA that their
drivers deliver is the charge that the switching select lines couple back through the gates of the select logic.
Each change of a select draws charge from `vdd` through the select inverters, so a conversion that switches them
draws more.

`gain_db` in the `openloop` table is read in phase 1, with the bank off and each held line at its branch level. In
phase 2, as the integrator runs, the gain is lower, so budget the loop with the specification's 70 dB.

The `trust` table gives the GBW twice: `gbw_predicted_mhz` is the design record's gm1/(2 pi CL) with the wiring of
`vout` and the summing node read back from the extracted netlist, and `gbw_prelayout_mhz` the same with the first
sizing's allowances. `gbw_mhz` is the open-loop gain at 2 MHz times 2 MHz, and the unity-gain frequency lies at
about 0.86 of it, because of the mirror node's pole.

The wall time of a run is that of the sign-off's run folder, from its command file to the last write of its log, on
2 cores with two runs at a time. The whole CI run took 2,002 s, of which 1,729 s were the sign-off and 229 s of
those the five planted faults. The plan's budgets on one core are 10 s for `openloop`, `noise` and `trust`, about
20 s for `settle`, 25 s for `power` and 15 s for `dac`. `settle`, `power` and `dac` run over them, and so do some
`openloop` runs. The `trust` figure counts its ngspice run, and the reading of the wiring before it adds under 1 s.

<!-- figures generated by doc/datasheet.tcl -->
Generated by doc/datasheet.tcl from build/signoff/integrator/spec with the limits of signoff/integrator.limits.toml, signoff/integrator.toml.

### openloop

| Figure | Limit | tt | ss/-20 C | ff/85 C | 30 samples at tt |
|---|---|---|---|---|---|
| gain_db | >= 70 dB | 87.50 | 89.37 | 84.33 | 87.31 to 87.63 (30) |
| ugf_hz |  | 5.367e+07 | 5.737e+07 | 4.896e+07 | 4.994e+07 to 5.613e+07 (30) |
| phase_at_ugf |  | -120.9 | -120.1 | -121.4 | -121.4 to -120.5 (30) |
| ugf_mhz |  | 53.67 | 57.37 | 48.96 | 49.94 to 56.13 (30) |
| pm_deg |  | 59.13 | 59.91 | 58.62 | 58.57 to 59.51 (30) |

### settle

| Figure | Limit | tt | ss/-20 C | ff/85 C | ss/85 C | 30 samples at tt |
|---|---|---|---|---|---|---|
| t_up_ns |  | 37.37 | 40.79 | 35.54 | 51.16 | 35.28 to 39.70 (30) |
| t_down_ns |  | 24.25 | 28.23 | 27.38 | 41.37 | 23.05 to 25.65 (30) |
| t_settle_ns | <= 45 ns; (stretch) <= 20 ns | 37.37 | 40.79 | 35.54 | 51.16 | 35.28 to 39.70 (30) |
| vout_up_v |  | 2.320 | 2.319 | 2.322 | 2.318 | 2.312 to 2.328 (30) |
| vout_down_v |  | 1.331 | 1.328 | 1.335 | 1.328 | 1.319 to 1.342 (30) |
| kick_vbn_mv |  | 69.42 | 62.40 | 76.14 | 65.84 | 69.34 to 69.52 (30) |
| kick_vbnc_mv |  | 50.41 | 49.01 | 52.42 | 48.01 | 49.37 to 51.36 (30) |
| kick_vbpc_mv |  | 30.64 | 25.79 | 36.49 | 28.09 | 29.86 to 31.11 (30) |
| i_active_ua | <= 60 uA | 53.01 | 51.49 | 53.81 | 50.24 | 49.13 to 55.77 (30) |
| i_clock_ua |  | 39.59 | 39.42 | 39.63 | 39.67 | 39.48 to 39.64 (30) |
| i_select_ua |  | 0.8470 | 0.8830 | 0.7970 | 0.8330 | 0.8430 to 0.8480 (30) |

### noise

| Figure | Limit | tt | ss/-20 C | ff/85 C | 30 samples at tt |
|---|---|---|---|---|---|
| contributor1_uv |  | 61.55 | 53.46 | 71.02 | 61.38 to 61.77 (30) |
| contributor2_uv |  | 60.38 | 52.69 | 69.22 | 60.09 to 60.92 (30) |
| contributor3_uv |  | 27.12 | 23.84 | 32.44 | 26.67 to 27.61 (30) |
| vn_ci_uv |  | 101.8 | 87.83 | 118.5 | 101.6 to 102.2 (30) |
| vn_ktc_uv |  | 64.42 | 55.22 | 75.71 | 64.41 to 64.44 (30) |
| vn_out_uv |  | 120.5 | 103.7 | 140.6 | 120.3 to 120.8 (30) |
| cs_pf |  | 0.9985 | 1.146 | 0.8626 | 0.9980 to 0.9989 (30) |
| cs_ci |  | 1.000 | 1.000 | 1.000 | 1.000 to 1.000 (30) |
| vn_in_uv | <= 150 uV | 120.5 | 103.7 | 140.6 | 120.3 to 120.8 (30) |

### power

| Figure | Limit | tt | ss/-20 C | ff/85 C | 30 samples at tt |
|---|---|---|---|---|---|
| t_wake_us | <= 2 us | 0.7969 | 0.7969 | 0.7969 | 0.7969 to 0.7969 (30) |
| vout_final_v |  | 2.320 | 2.319 | 2.323 | 2.312 to 2.328 (30) |
| t_vbn_us |  | 1.047 | 0.9469 | 1.047 | 0.9469 to 1.047 (30) |
| vbn_final_v |  | 0.9042 | 0.9778 | 0.8184 | 0.8964 to 0.9084 (30) |
| t_vbnc_us |  | 1.747 | 1.847 | 1.847 | 1.647 to 1.847 (30) |
| vbnc_final_v |  | 2.106 | 2.272 | 1.912 | 2.084 to 2.122 (30) |
| t_vbpc_us |  | 1.947 | 2.347 | 1.947 | 1.747 to 2.047 (30) |
| vbpc_final_v |  | 1.533 | 1.470 | 1.602 | 1.487 to 1.579 (30) |
| i_active_static_ua |  | 14.06 | 13.97 | 14.14 | 13.14 to 14.94 (30) |
| i_off_na | <= 100 nA | 2.300 | 2.123 | 3.746 | 2.267 to 2.320 (30) |
| i_final_ua |  | 72.56 | 71.71 | 72.57 | 68.62 to 75.19 (30) |

### dac

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| cs_ci |  | 1.000 | 1.000 | 1.000 |
| step_00_mv |  | 598.9 | 597.8 | 600.7 |
| expected_00_mv |  | 600.0 | 600.0 | 600.0 |
| err_00_mv |  | -1.140 | -2.163 | 0.6840 |
| step_01_mv |  | 702.4 | 700.8 | 704.9 |
| expected_01_mv |  | 700.0 | 700.0 | 700.0 |
| err_01_mv |  | 2.350 | 0.8280 | 4.866 |
| step_10_mv |  | 846.9 | 846.0 | 848.5 |
| expected_10_mv |  | 850.0 | 850.0 | 850.0 |
| err_10_mv |  | -3.091 | -3.955 | -1.478 |
| step_11_mv |  | 1002 | 1000 | 1004 |
| expected_11_mv |  | 1000 | 1000 | 1000 |
| err_11_mv |  | 1.794 | 0.3820 | 4.215 |
| step_err_mv | <= 10 mV | 3.091 | 3.955 | 4.866 |

### loop

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| window_excess_mv | <= 0 mV | 0 | 0 | 0 |
| levels | >= 16384 levels | 39660 | 39660 | 39660 |

### trust

| Figure | Limit | tt | ss/-20 C | ff/85 C |
|---|---|---|---|---|
| gm_err_pct | <= 10 % | 2.066 | 1.441 | 1.464 |
| id_err_pct | <= 10 % | 2.189 | 1.559 | 1.754 |
| gbw_mhz |  | 62.48 | 66.34 | 57.05 |
| gbw_predicted_mhz |  | 67.33 | 72.65 | 61.61 |
| gbw_prelayout_mhz |  | 73.37 | 78.77 | 67.50 |
| ugf_mhz |  | 53.66 | 57.37 | 48.96 |
| pm_deg |  | 59.13 | 59.91 | 58.62 |
| gbw_err_pct | <= 20 % | 7.759 | 9.510 | 7.994 |

### Wall time

| Bench | Runs | Least s | Median s | Greatest s |
|---|---|---|---|---|
| openloop | 33 | 6.0 | 7.0 | 21.0 |
| settle | 34 | 18.9 | 24.2 | 32.8 |
| noise | 33 | 5.4 | 7.2 | 9.1 |
| power | 33 | 33.5 | 46.5 | 55.5 |
| dac | 3 | 17.0 | 18.3 | 20.7 |
| loop | 3 | 9.0 | 11.0 | 13.0 |
| trust | 3 | 4.5 | 5.0 | 5.6 |
<!-- end of generated figures -->

## Rebuilding

Run `make` and `make test` from the project root. `make test` ends with the whole sign-off, whose run folders are in
`build/signoff/integrator/spec`. Then `make datasheet` writes the tables above from those folders, and `make
picture` renders the layout picture. To run one bench while you design, use for example
`signoff sim signoff/integrator.toml noise --corner ff_hot --samples 0`. The studies behind these figures are
"Settling of the first integrator", "Noise of the first integrator" and "Power-down and wake-up of the first
integrator", in `doc/`.
