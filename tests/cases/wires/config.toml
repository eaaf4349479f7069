include = "signoff/celtileclock.limits.toml"

[[cell]]
name = "cel_pfd"
netlist = "circuits/cel_pfd.sp"

[[bench]]
name = "blocks"
command = "python3 -m celbench.blocks"
cell = ["cel_pfd"]
minutes = 40

[[bench]]
name = "pfd"
command = "python3 -m celbench.pfd"
cell = ["cel_pfd"]
minutes = 25

[[bench]]
name = "duty"
command = "python3 -m celbench.duty"
cell = ["cel_pfd"]
minutes = 10

[[bench]]
name = "logic"
command = "python3 -m celbench.logic"
no_corners = "timeless"
minutes = 20

[[bench]]
name = "signs"
command = "python3 -m celbench.signs"
cell = ["cel_pfd"]
minutes = 15
