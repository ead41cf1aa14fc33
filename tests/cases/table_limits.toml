# Rows for the tests of tools/results_table.py, written for them.
[[spec]]
name = "peak"
figure = "b.peak"
max = 2
unit = "mA"

[[spec]]
name = "gain"
figure = "b.gain"
min = 80
unit = "%"

[[spec]]
name = "window"
figure = "b.window"
min = 25
max = 50
unit = "mV"
