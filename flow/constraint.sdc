# ==============================================================================
# constraint.sdc: clocks and port budgets of viotap_logic
# ==============================================================================

# Clock-to-output range of the CMOS demultiplexer after its ckout rises,
# from the demux_cmos bench at slow and fast (schematic, 8168edb)
set TCO_MAX 0.396
set TCO_MIN 0.156

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk312 -period 3.2 [get_ports clk312]

# The divided clock is declared on the buffer after the divider register
# because the clock-tree builder crashes on a generated clock at a
# register's own output.
create_generated_clock -name clk156 -source [get_ports clk312] -divide_by 2 \
    [get_pins u_demux.u_word_clock/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Demultiplexer data
# ------------------------------------------------------------------------------
# din and ein leave the CMOS demultiplexer on the rising edge of its ckout,
# the clk312 pin, and are taken on the falling edge inside.
set demux_inputs [get_ports {din[*] ein[*]}]
set_input_delay -clock clk312 -max $TCO_MAX $demux_inputs
set_input_delay -clock clk312 -min $TCO_MIN $demux_inputs

# ------------------------------------------------------------------------------
# Word-clock ports
# ------------------------------------------------------------------------------
# The register bus and the code outputs meet registers on the same word
# clock outside, counted from the registers' mean clock arrival. reg_rdata
# is decoded from reg_address without a register, so each side gets 25% of
# the 6.4 ns period and the decode the half between. No hold credit.
set word_inputs  [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set word_outputs [all_outputs]
set word_clock   [at_mean_arrival clk156]

set_input_delay  {*}$word_clock -max 1.60 $word_inputs
set_input_delay  {*}$word_clock -min 0.00 $word_inputs
set_output_delay {*}$word_clock -max 1.60 $word_outputs
set_output_delay {*}$word_clock -min 0.00 $word_outputs

# ------------------------------------------------------------------------------
# Chip reset
# ------------------------------------------------------------------------------
# chip_rst is asynchronous to both clocks. Its release is synchronised on
# chip, so it is bounded to one clk312 period and has no hold check.
set_max_delay 3.2 -ignore_clock_latency -from [get_ports chip_rst]
set_false_path -hold -from [get_ports chip_rst]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
