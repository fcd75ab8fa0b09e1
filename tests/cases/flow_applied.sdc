###############################################################################
# Created by write_sdc
# Mon Dec 21 21:34:09 2026
###############################################################################
current_design viotap_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk312 -period 3.2000 [get_ports {clk312}]
create_generated_clock -name clk156 -source [get_ports {clk312}] -divide_by 2 [get_pins {u_demux.u_word_clock/X}]
set_output_delay 2.5600 -clock [get_clocks {clk156}] -max -add_delay [get_ports {threshold[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk156}] -min -add_delay [get_ports {threshold[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk156}] -min -add_delay [get_ports {timeout}]
set_output_delay 2.5600 -clock [get_clocks {clk156}] -max -add_delay [get_ports {timeout}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {chip_rst}] 3.2000
set_false_path -hold\
    -from [get_ports {chip_rst}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {busy}]
set_load -pin_load 0.0100 [get_ports {locked}]
set_load -pin_load 0.0100 [get_ports {si}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[14]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[13]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
