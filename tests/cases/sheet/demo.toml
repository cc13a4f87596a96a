include = "demo.limits.toml"

[[cell]]
name = "branches"
layout = "build/branches.gds"
extracted = "build/branches.spice"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name = "logic"
command = "make logic"
no_corners = "RTL simulation has no corner"

[[spec]]
name = "loss"
figure = "branches.loss_db"
min = 25.0
max = 26.1
unit = "dB"
about = "Loss of the 24 dB branch"
