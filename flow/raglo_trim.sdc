# =============================================================================
# raglo_trim.sdc  Timing constraints of the band-select logic
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

create_clock -name ref_clk -period 62.5 [get_ports ref_clk]

# fb_div is f_out / 32 and reaches about 86 MHz at the top of the VCO's
# range. A 10 ns period (100 MHz) keeps about 16% in hand for a VCO that runs
# past its simulated range and for the divider's duty-cycle error.
create_clock -name fb_div -period 10.0 [get_ports fb_div]

# The counter's clock is unrelated to the reference. Every crossing goes
# through a two-flop synchroniser, or is read only after a synchronised flag
# says the count has stopped.
set_clock_groups -asynchronous -group {ref_clk} -group {fb_div}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set clock_ports  [get_ports {ref_clk fb_div}]
set data_inputs  [get_ports {rst_n trim band_fuse[*]}]
set band_outputs [get_ports {band[*]}]
set flag_outputs [get_ports {trim_done trim_fail trim_code[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# The inputs and outputs belong to chip logic on ref_clk, which is given a
# fifth of the period at each end.
set_input_delay  -clock ref_clk -max 12.5 $data_inputs
set_input_delay  -clock ref_clk -min 0.0  $data_inputs
set_output_delay -clock ref_clk -max 12.5 [concat $band_outputs $flag_outputs]
set_output_delay -clock ref_clk -min 0.0  [concat $band_outputs $flag_outputs]

# band[3] drives 75 um of switch gates in the tank, about 0.1 pF, and every
# band bit is loaded as that one with its wire.
set_load 0.15 $band_outputs
set_load 0.02 $flag_outputs
