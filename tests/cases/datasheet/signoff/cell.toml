kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["ota1"]
schematic = "circuits/ota1.spice"
layout = "build/ota1.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "ota1_gain"
deck = "benches/ota1_gain.sp"

[[spec]]
name = "ota1_gain_zero"
figure = "ota1_gain.gain_zero_db"
min = 60
unit = "dB"
about = "DC gain at zero output, extracted layout"
