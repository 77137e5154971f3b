# Range rows with bounds unlike the specification's, so a test sees they are read from the file
[[spec]]
name = "line_reaches_2g4"
figure = "delayline.line_min_ps"
max = 410.0
unit = "ps"

[[spec]]
name = "line_reaches_1g6"
figure = "delayline.line_max_ps"
min = 630.0
unit = "ps"
