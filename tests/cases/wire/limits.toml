# three corners and four rows for the wire-load table's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = { rscale = 1.15, cscale = 1.15, cwire = 0.15e-15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = { rscale = 0.85, cscale = 0.85, cwire = 0.15e-15 }

[[spec]]
name = "vco_high"
figure = "vco.fmax_ghz"
min = 6.4
unit = "GHz"

[[spec]]
name = "vco_high_ss_cold"
figure = "vco.fmax_ghz"
min = 6.4
unit = "GHz"
corners = ["ss"]
at = { temp = 0 }

[[spec]]
name = "pump_window"
figure = "pfdcp.window_mismatch_pct"
max = 10
unit = "%"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
