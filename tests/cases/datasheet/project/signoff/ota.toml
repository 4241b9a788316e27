# ------------------------------------------------------------------------------
# ota.toml   drawn-block configuration of the datasheet test case
# ------------------------------------------------------------------------------

include = "signoff/ota.limits.toml"

[library]
cells     = ["ota"]
schematic = "circuits/{cell}.sp"
layout    = "build/gds/{cell}.gds"
extracted = "build/merged/{cell}.spice"

[[bench]]
name = "ota_open_loop"
deck = "benches/ota_open_loop.sp"
