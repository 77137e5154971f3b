# Limits cut off inside a row
[[spec]]
name = "line_reaches_2g4
figure = "delayline.line_min_ps"
