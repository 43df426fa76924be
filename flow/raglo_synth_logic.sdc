# =============================================================================
# raglo_synth_logic.sdc  Timing constraints of the loop logic
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

create_clock -name ref_clk -period 62.5  [get_ports ref_clk]
create_clock -name clk_out -period 1.333 [get_ports clk_out]

# fb_div is the retimed divider output: f_out / 32 in the search, up to
# 94 MHz at 3 GHz, and 16 MHz in the loop. 10 ns covers the search.
create_clock -name fb_div -period 10.0 [get_ports fb_div]

# Every crossing with ref_clk goes through a two-flop synchroniser, a
# handshake, or a register that changes only while the divider is held.
set_clock_groups -asynchronous -group {ref_clk} -group {fb_div clk_out}

# fb_div comes from clk_out through the retime flop, so the modulator's
# ratio is read by mmd_back a fixed 5 clk_out periods or more after the
# fb_div edge that changed it (6.7 ns at 750 MHz). 4 ns is asked of it. The
# lock detector samples fb_div as data behind a synchroniser.
set_max_delay 4.0 -from [get_clocks fb_div] -to [get_clocks clk_out]
set_false_path -hold -from [get_clocks fb_div] -to [get_clocks clk_out]
set_false_path -from [get_clocks clk_out] -to [get_clocks fb_div]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set clock_ports   [get_ports {ref_clk clk_out fb_div}]
set data_inputs   [get_ports {rst_n en n_int[*] n_frac[*]}]
set band_outputs  [get_ports {band[*]}]
set flag_outputs  [get_ports {hold gear lock search_fail}]
set front_outputs [get_ports {p0 p1 div_out}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# chip logic on ref_clk, a fifth of the period at each end
set_input_delay  -clock ref_clk -max 12.5 $data_inputs
set_input_delay  -clock ref_clk -min 0.0  $data_inputs
set_output_delay -clock ref_clk -max 12.5 [concat $band_outputs $flag_outputs]
set_output_delay -clock ref_clk -min 0.0  [concat $band_outputs $flag_outputs]

# The front and the retime flop read p0, p1 and div_out on the next rising
# edge of clk_out at the port, and cell 1 reads mod_to_front on the next
# falling edge, each with 0.3 ns of setup and converter delay.
set_output_delay -clock clk_out -max 0.3 $front_outputs
set_output_delay -clock clk_out -min 0.0 $front_outputs
set_output_delay -clock clk_out -clock_fall -max 0.3 [get_ports mod_to_front]
set_output_delay -clock clk_out -clock_fall -min 0.0 [get_ports mod_to_front]

# band[3] drives 75 um of switch gates in the tank, about 0.1 pF, and every
# band bit is loaded as that one with its wire. The front's inputs are
# CMOS-to-CML stages.
set_load 0.15 $band_outputs
set_load 0.02 $flag_outputs
set_load 0.02 [concat $front_outputs [get_ports mod_to_front]]
