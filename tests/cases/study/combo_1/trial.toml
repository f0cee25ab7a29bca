include = "signoff/ldo.limits.toml"
name = "study_combo_1"
[library]
cells = ["ldo"]
schematic = "tests/cases/study/combo_1/ldo.spice"
[[cell]]
name = "ldo"
layout = ""
[[bench]]
name = "dc"
deck = "build/benches/dc.spice"
[[bench]]
name = "loop"
deck = "build/benches/loop.spice"
[[bench]]
name = "step"
deck = "build/benches/step.spice"
post = "python3 -m jurycell.measure settling"
[[bench]]
name = "mc"
deck = "build/benches/mc.spice"
[[bench]]
name = "startup"
deck = "build/benches/startup.spice"
post = "python3 -m jurycell.measure startup"
