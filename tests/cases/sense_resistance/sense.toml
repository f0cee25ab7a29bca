include = "signoff/ldo.limits.toml"
name = "sense_resistance"
[library]
cells = ["ldo"]
schematic = "build/netlist/{cell}.spice"
[[cell]]
name = "ldo"
layout = "build/gds/ldo.gds"
parasitics = "rc"
extracted = "build/reduced/ldo.spice"
[[bench]]
name = "loop"
deck = "build/sense_resistance/loop.spice"
[[bench]]
name = "step"
deck = "build/sense_resistance/step.spice"
post = "python3 -m jurycell.measure settling"
