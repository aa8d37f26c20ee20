kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "gain"
about = "Gain error at 100 kHz"
figure = "gain100.error_pct"
unit = "%"
min = -2.0
max = 2.0

[[spec]]
name = "spread"
about = "Gain error over mismatch samples"
figure = "trim100.error_pct"
unit = "%"
min = -2.0
max = 2.0
samples = 3

[[spec]]
name = "idle"
about = "Supply current at typical"
figure = "supply.idd_ua"
unit = "uA"
max = 500.0
corners = ["tt"]

[[spec]]
name = "agreement"
about = "Model against the transistors"
figure = "model.gain_diff_pp"
unit = "pp"
max = 1.0
