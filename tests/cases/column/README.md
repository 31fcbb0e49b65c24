# Column line bench cases

`run_tt.txt` is what `blocks/column/column.tcl` printed at tt in the pixel
sign-off of this work (`signoff run signoff/pixel.toml`), copied from the
run folder's `command.log` (`build/signoff/pixel/spec/column/tt/`). The run
was on the extracted `pixel_patch` with the gain select comparators at the
foot of its lines and the design records of the same build, in ngspice's
HSPICE mode, as the sign-off runs every command bench. `tests/column.test`
reads the figures back for its hand checks.
