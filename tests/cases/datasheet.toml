include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["core", "pair"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "pair"
layout = "pair.gds"

[[spec]]
name = "wake"
about = "Wake-up time"
figure = "wakeup.time_us"
unit = "us"
max = 2.0
