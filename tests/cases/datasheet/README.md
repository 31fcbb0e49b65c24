# Datasheet generator cases

`runs/` holds `command.log` and `run.log` files copied from `signoff sim` runs of candidate sizings of the noise
work, cut to their figure and time lines and to three corners, one case at 85 C and three samples. `limits.toml` and
`bench.toml` are small limits files in the form of `signoff/integrator.limits.toml` and
`signoff/integrator.toml`. `expected.md` is what `doc/datasheet.tcl` wrote for them, and `tests/datasheet.test`
holds the generator to it.
