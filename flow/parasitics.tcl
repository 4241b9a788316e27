# ------------------------------------------------------------------------------
# parasitics.tcl   layer RC and timing derate for every flow step
# ------------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/setRC.tcl

# 5% derate, late and early
set_timing_derate -late  1.05
set_timing_derate -early 0.95
