include = "signoff/ldo.limits.toml"
name = "step_model_reference"

[library]
cells = ["ldo"]
schematic = "build/netlist/ldo.spice"

[[cell]]
name = "ldo"
layout = ""

[[bench]]
name = "step"
deck = "build/benches/step.spice"
post = "python3 -m jurycell.measure settling"
