# MERTIA trim logic constraints

set period 50000.0
create_clock -name chop -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks chop]
set_clock_uncertainty -hold 0.05 [get_clocks chop]

# Derate cells and nets 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# Inputs
# CMP settles just after a strobe and is read a period after the strobe falls.
set inputs [get_ports {RST_N START RANGE CMP}]
set_input_delay -clock chop -max [expr {0.1 * $period}] $inputs
set_input_delay -clock chop -min 0.0 $inputs

# Take RST_N, START and RANGE as asynchronous, since each passes a synchroniser
# RANGE also selects TRIM and DONE without a clock, and a range change settles in the
# channel over hundreds of microseconds, so that path needs no timing either.
set_false_path -from [get_ports {RST_N START RANGE}]

# Outputs
set outputs [get_ports {TRIM[*] SEARCH DONE}]
set_output_delay -clock chop -max [expr {0.1 * $period}] $outputs
set_output_delay -clock chop -min 0.0 $outputs

# STROBE must rise inside the 4 us guard time after the CLK edge, so its delay is held to 1 us.
set_output_delay -clock chop -max [expr {$period - 1000.0}] [get_ports STROBE]
set_output_delay -clock chop -min 0.0 [get_ports STROBE]
