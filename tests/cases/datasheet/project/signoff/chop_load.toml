# ------------------------------------------------------------------------------
# chop_load.toml   drawn-block configuration of the datasheet test case
# ------------------------------------------------------------------------------

include = "signoff/chop_load.limits.toml"

[library]
cells     = ["chop_load"]
schematic = "circuits/{cell}.sp"
layout    = "build/gds/{cell}.gds"
extracted = "build/merged/{cell}.spice"

[[bench]]
name = "load_loop"
deck = "benches/load_loop.sp"
