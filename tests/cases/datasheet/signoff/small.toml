include = "signoff/small.limits.toml"

[library]
cells = ["bias", "ota1", "ota2"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "ota1"
layout = "build/ota1.gds"

[[bench]]
name = "ota1_gain"
deck = "benches/ota1_gain.sp"

[[bench]]
name = "ota1_noise"
deck = "benches/ota1_noise.sp"

[[bench]]
name = "ota2_stability"
deck = "benches/ota2_stability.sp"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["bias", "ota1"]

[[spec]]
name = "ota2_pm_diff"
figure = "ota2_stability.pm_diff_deg"
min = 55
unit = "deg"
about = "Second OTA phase margin"
