# Datasheet test limits
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 85
res = "low"
cap = "low"

# Binding rows

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 70
unit = "dB"
samples = 30

[[spec]]
name = "dc_gain_at_corners"
figure = "openloop.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "settle"
figure = "settle.t_settle_ns"
max = 45
unit = "ns"
samples = 30

[[spec]]
name = "settle_slow_hot"
figure = "settle.t_settle_ns"
max = 45
unit = "ns"
corners = ["ss_cold"]
at = {temp = [85]}

[[spec]]
name = "i_active"
figure = "settle.i_active_ua"
max = 60
unit = "uA"
samples = 30

# Stretch rows

[[spec]]
name = "settle_25mhz"
figure = "settle.t_settle_ns"
max = 20
unit = "ns"
stretch = true
