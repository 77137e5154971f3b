# Limits with the 2.4 GHz range row left out
[[spec]]
name = "line_reaches_1g6"
figure = "delayline.line_max_ps"
min = 625.0
unit = "ps"
