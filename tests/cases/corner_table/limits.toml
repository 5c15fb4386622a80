# Rows for the corner table's tests
[[spec]]
name = "high"
figure = "bench.high"
min = 6.4
unit = "GHz"
about = "Highest frequency (transistors)"

[[spec]]
name = "low"
figure = "bench.low"
max = 5.6
unit = "GHz"
about = "Lowest frequency (transistors)"

[[spec]]
name = "band"
figure = "bench.band"
min = 6
max = 18
unit = "MHz"
about = "Bandwidth (model)"

[[spec]]
name = "range"
figure = "bench.range"
stretch = true
unit = "%"

[[spec]]
name = "slack"
figure = "flow.slack"
min = 0
unit = "ns"
