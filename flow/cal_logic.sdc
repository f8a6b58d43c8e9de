current_design cal_logic

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Edges into the analog switches and the baseband stay below 1 ns.
set_max_transition 1.0 [current_design]

# DRIVERS
# Every input comes from a buf_2, as the bench drives the logic in co-simulation.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# INPUTS
# The detector changes dec a few nanoseconds after latch rises and holds it for the rest of
# the latch cycle, through its own regeneration time.
set_input_delay -clock clk -max 20.0 [get_ports dec]
set_input_delay -clock clk -min 2.0 [get_ports dec]

# rst_n is asynchronous and enters only through the two-register synchroniser, whose
# first stage may go metastable by design.
set_false_path -from [get_ports rst_n]

# OUTPUTS TO THE ANALOG BLOCKS
# Switch controls must settle within 10 ns of the edge for the cycle plan of the calibration.
# Their loads are the gates of the switches and the wire across the block.
set analog_controls [get_ports {inj pre hold store store_latch latch det_en}]
set_output_delay -clock clk -max 40.0 $analog_controls
set_output_delay -clock clk -min 0.0 $analog_controls
set_load 0.03 $analog_controls

# OUTPUTS TO THE ANALOG BLOCKS AND THE BASEBAND
# code drives the trim DAC and the baseband's readback, done the baseband alone. The baseband
# samples them on its own clock tree, so a hold of 1 ns covers the skew between the trees.
set readback [get_ports {code[*] done}]
set_output_delay -clock clk -max 40.0 $readback
set_output_delay -clock clk -min -1.0 $readback
set_load 0.06 [get_ports {code[*]}]
set_load 0.04 [get_ports done]
