# Datasheet test benches
include = "limits.toml"
name = "integrator"

[library]
cells = ["integrator"]
layout = "build/gds/{cell}.gds"

[[bench]]
name = "openloop"
deck = "blocks/integrator/openloop.sp"

[[bench]]
name = "settle"
command = "tclsh blocks/integrator/settle.tcl"
cell = "integrator"

[[spec]]
name = "phase_margin"
figure = "openloop.pm_deg"
min = 45
unit = "deg"
