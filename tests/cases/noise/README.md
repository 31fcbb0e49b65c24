# Noise bench cases

| File | Contents |
|---|---|
| `cell.spice`, `cell_replaced.spice` | a reduced cell with the closed switches of phase 2, and the copy that `replaced` must write for it |
| `switch.spice`, `switch_probe.sp`, `switch_hand.sp` | one closed switch, the testbench that the probe deck completes, and a plain operating point with 5 mV across the switch |
| `series.spice`, `series_probe.sp`, `series_hand.sp` | two closed switches in series on a shared net, probed together, and operating points with 5 mV across each in turn |
| `summary_bench.sp`, `generate.tcl`, `summary.txt` | a small testbench, the script that runs the noise deck for it, and the ngspice log that the script wrote |
| `bench_tt.txt` | the noise bench's figures at tt on the extracted layout, for the sizing tests |
