include = "datasheet_limits.toml"

[[spec]]
name = "sense_margin"
figure = "sense.sense_margin_v"
min = 0.2
unit = "V"
