# ------------------------------------------------------------------------------
# northchop.toml   channel configuration of the datasheet test case
# ------------------------------------------------------------------------------

include = "signoff/northchop.limits.toml"

[library]
cells     = ["mixer", "chop_load", "trim", "ota", "comparator", "bias"]
schematic = ["circuits/{cell}.sp"]

[[bench]]
name    = "conversion"
command = "python3 benches/conversion.py"
cell    = ["mixer", "chop_load", "trim", "ota", "comparator", "bias"]

[[bench]]
name    = "offset"
command = "python3 benches/offset.py"
cell    = ["mixer", "chop_load", "trim", "ota", "comparator", "bias"]

[[bench]]
name    = "chop"
command = "python3 benches/chop.py"
cell    = ["chop_load", "bias"]
