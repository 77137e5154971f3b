# Limits whose 1.6 GHz range row carries its bound as text
[[spec]]
name = "line_reaches_2g4"
figure = "delayline.line_min_ps"
max = 416.7
unit = "ps"

[[spec]]
name = "line_reaches_1g6"
figure = "delayline.line_max_ps"
min = "625.0"
unit = "ps"
