kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"

[[spec]]
name = "ota1_gain_zero"
figure = "ota1_gain.gain_zero_db"
min = 60
unit = "dB"
about = "DC gain at zero output"

[[spec]]
name = "ota1_noise"
figure = "ota1_noise.noise_uv"
max = 40
unit = "uV"
about = "Input noise in band"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 70
unit = "dB"
about = "SNDR at -6 dBFS, model"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_trimmed_mv"
max = 0.5
unit = "mV"
samples = 2
corners = ["tt"]
about = "Offset after trim"

[[spec]]
name = "offset_untrimmed"
figure = "trim.offset_untrimmed_mv"
stretch = true
samples = 2
statistic = "sigma"
corners = ["tt"]
about = "Offset before trim, sigma"
