# ------------------------------------------------------------------------------
# ota.limits.toml   limits of the datasheet test case
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.14
temp    = -20
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.26
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[spec]]
name   = "ota_gain"
figure = "ota_open_loop.gain_db"
min    = 60
unit   = "dB"
about  = "Open-loop gain of the OTA alone, extracted"
