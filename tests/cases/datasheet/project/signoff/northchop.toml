# ------------------------------------------------------------------------------
# northchop.toml   channel configuration of the datasheet test case
# ------------------------------------------------------------------------------

include = "signoff/northchop.limits.toml"

[library]
cells     = ["lo_drive", "chop_drive", "mixer", "chop_load", "trim", "ota", "comparator", "bias"]
schematic = ["circuits/{cell}.sp"]

[[bench]]
name    = "conversion"
command = "python3 benches/conversion.py"
cell    = ["lo_drive", "chop_drive", "mixer", "chop_load", "trim", "ota", "comparator", "bias"]

[[bench]]
name    = "drive"
command = "python3 benches/drive.py"
cell    = ["lo_drive", "chop_drive", "mixer", "chop_load", "bias"]

[[bench]]
name    = "divider"
command = "python3 benches/conversion.py --divider"
cell    = ["lo_drive", "chop_drive", "mixer", "chop_load", "trim", "ota", "comparator", "bias"]

[[bench]]
name    = "offset"
command = "python3 benches/offset.py"
cell    = ["lo_drive", "chop_drive", "mixer", "chop_load", "trim", "ota", "comparator", "bias"]

[[bench]]
name    = "chop"
command = "python3 benches/chop.py"
cell    = ["lo_drive", "chop_drive", "chop_load", "bias"]

[[spec]]
name    = "lo_crossing"
figure  = "drive.lo_crossing_vdd"
min     = 0.89
corners = ["ss_cold"]
reason  = "the gm pair's headroom at the LO crossing was sized at ss_cold"
about   = "Lowest level at which LOP and LON cross, over VDD"

[[spec]]
name    = "running_headroom"
figure  = "conversion.run_headroom_mv"
min     = 0
unit    = "mV"
corners = ["ss_cold"]
reason  = "headroom is tightest at ss_cold"
about   = "Smallest VDS - VDSAT of the gm pair, its tail and the load's sources, running"

[[spec]]
name    = "chop_attenuation_divider"
figure  = "chop.attenuation_divider_db"
min     = 30
unit    = "dB"
corners = ["tt"]
reason  = "the test case runs the chop bench at the typical corner alone"
at      = {temp = [-20, 85]}
about   = "Load output noise at 100 Hz, unchopped over chopped, in the model, chopper from the LO divider"

[[spec]]
name    = "gain_divider"
figure  = "divider.gain_db"
min     = 18
unit    = "dB"
corners = ["tt"]
reason  = "the divider mode is a project figure at the typical corner"
about   = "Conversion gain with the chopper from the LO divider"
