kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.14
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.26
temp    = 0
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 11
unit   = "dB"
about  = "Gain at 10 GHz"

[[spec]]
name   = "ripple"
figure = "amp.ripple_db"
max    = 2
unit   = "dB"
about  = "Gain ripple"

[[spec]]
name    = "power"
figure  = "amp.power_mw"
max     = 90
unit    = "mW"
about   = "Supply power"
corners = ["tt"]

[[spec]]
name    = "gain_mismatch"
figure  = "amp.gain_db"
min     = 11
unit    = "dB"
samples = 30
about   = "Gain over mismatch"

[[spec]]
name   = "p1db"
figure = "model.p1db_8g_dbm"
min    = 3
unit   = "dBm"
about  = "Output 1 dB compression (model)"

[[spec]]
name    = "oip3"
figure  = "model.oip3_8g_dbm"
min     = 13
unit    = "dBm"
stretch = true
about   = "Output third-order intercept (model)"
