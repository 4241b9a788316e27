# ------------------------------------------------------------------------------
# constraint.sdc   clock and port timing of the SAR trim logic
# ------------------------------------------------------------------------------

current_design sar_trim

# ==============================================================================
# Clock
# ==============================================================================

# The platform reads ABC's delay target from a line "set clk_period", so the
# name must stay.
set clk_period 8.16
create_clock -name clk -period $clk_period [get_ports clk]

# ==============================================================================
# Ports
# ==============================================================================

# Outside the block each port has 40% of the period: the comparator's latch
# drives CMPQ that late after a clock edge, and the trim DAC and the
# comparator must see the outputs that early before the next one.
set io_late  [expr {0.4 * $clk_period}]
set io_early [expr {0.1 * $clk_period}]
set inputs   [get_ports {rst_n cmpq}]
set outputs  [get_ports {cmpclk swap trim[*] done}]

set_input_delay  -clock clk -max $io_late  $inputs
set_input_delay  -clock clk -min $io_early $inputs
set_output_delay -clock clk -max $io_late  $outputs
set_output_delay -clock clk -min 0         $outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# The reset is released through a two-stage synchroniser, so the port's
# assertion is asynchronous and no path from it is timed.
set_false_path -from [get_ports rst_n]

# ==============================================================================
# Derate
# ==============================================================================

set_timing_derate -late  1.05
set_timing_derate -early 0.95
