include = "tests/cases/characteristics_limits.toml"

[[spec]]
name    = "breakdown"
figure  = "cell.bvcer_v"
min     = 2.4
unit    = "V"
about   = "Breakdown of one cell, where |Ic| doubles"
corners = ["slow", "fast"]

[[spec]]
name   = "ratio"
figure = "bias.on_ratio"
min    = 0.95
max    = 1.05
about  = "Start-up ratio"
