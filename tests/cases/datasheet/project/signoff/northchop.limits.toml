# ------------------------------------------------------------------------------
# northchop.limits.toml   limits of the datasheet test case
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "the channel is judged by its own benches"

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
name   = "gain"
figure = "conversion.gain_db"
min    = 18
unit   = "dB"
about  = "Conversion gain, extracted core"

[[spec]]
name    = "supply_current"
figure  = "conversion.idd_ma"
max     = 7
unit    = "mA"
corners = ["tt"]
reason  = "the specification sets the supply current at the typical corner"
about   = "Average supply current"

[[spec]]
name   = "noise"
figure = "conversion.noise_nv"
max    = 8
unit   = "nV/rtHz"
about  = "Input-referred noise at 100 kHz, an estimate"

[[spec]]
name   = "model_gain_error"
figure = "conversion.model_error_db"
max    = 1
unit   = "dB"
about  = "Model conversion gain against the transistors"

[[spec]]
name    = "chop_attenuation"
figure  = "chop.attenuation_db"
min     = 10
unit    = "dB"
corners = ["tt"]
reason  = "the test case runs the chop bench at the typical corner alone"
at      = {temp = [-20, 85]}
about   = "Load output noise at 100 Hz, unchopped over chopped, in the model"

[[spec]]
name    = "chop_attenuation_stretch"
figure  = "chop.attenuation_db"
min     = 20
unit    = "dB"
stretch = true
corners = ["tt"]
about   = "Stretch target for the chopping attenuation"

[[spec]]
name    = "offset_after"
figure  = "offset.after_mv"
max     = 6
unit    = "mV"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
about   = "Output offset magnitude after calibration"

[[spec]]
name    = "offset_before"
figure  = "offset.before_mv"
unit    = "mV"
stretch = true
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
about   = "Output offset before trim, printed"

[[spec]]
name    = "sar_setup_slack"
figure  = "sar_flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "the flow script times the slow and fast corners itself"
about   = "Worst setup slack"
