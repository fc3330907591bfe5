# rows of the step comparison test
[[bench]]
name = "edge"
deck = "edge.sp"

[[spec]]
name = "edge_rise"
figure = "edge.rise_ps"
max = 981
unit = "ps"

[[spec]]
name = "edge_fall"
figure = "edge.fall_ps"
max = 900
unit = "ps"

[[spec]]
name = "level_margin"
figure = "level.margin_v"
min = 0.2
at = {vdd = [1.60, 1.80]}
